Switch overlap during the supply ramp
=====================================

Once the wire estimates left the ``switches`` schematic, the row ``switch_overlap`` failed at tt. The channel testbench (``benches/channel.sp``, run with ``signoff sim signoff/channel.toml channel --corner tt``) gave 661 ns on the schematic and 1080 ns on the extracted cell, where the schematic with its estimates had given 0 ns. A copy of the same deck that integrates the overlap only over the first 10 us gives the whole 1080 ns on the extracted cell, between 2.1 us and 3.1 us.

In that interval the supply ramps through about 0.3 to 0.55 V and ``vref`` has not started, so the testbench counts a switch as conducting once its gate passes about 0.2 V. Every node of the break-before-make chain then sits near half the supply, because no gate of the chain switches yet, and ``g1`` and ``g3`` both reach 0.21 to 0.23 V. The 2 fF estimates from ``g1`` and ``g3`` to ``vss`` had held ``g3`` just under the threshold. Wider devices in the ``g3`` chain were tried on the schematic in a 60 us copy of the deck: a 0.84 um ``XNy3`` cut the overlap to 155 ns, and a 1.68 um ``XPy2`` to 604 ns, so sizing alone does not remove it.

A run of the extracted channel deck over the first 12 us at tt shows the logic's ``rst`` high from 1.5 us, while
``g1`` and ``g3`` both follow half the supply (0.13 to 0.36 V) until the supply reaches about 0.6 V at 3.5 us,
where the chain resolves to ``g1`` at ``vdd`` and ``g3`` at 0. Below that no transistor of the chain has its
threshold (0.63 V for a 0.5 um switch finger at ff and 70 C), so the gate levels are set by subthreshold and
junction currents, and ``vref`` and ``out`` are still at ground.

Three changes were tried, and none removes the overlap. A 0.84 um ``XNy3`` gave 155 ns and a 1.68 um ``XPy2``
604 ns on the schematic, in a 60 us copy of the testbench. A MOS capacitor of about 17 fF from ``g3`` to ``vss``,
added to a copy of the extracted run deck, left ``g3`` at 0.26 to 0.28 V at 2.5 to 3 us, because the driver holds
the node at half the supply and the node does not float.

A fix in the circuit needs a power-on hold that keeps ``g3`` low until the supply can switch the chain, which is
a new block. The row counts a switch as conducting once its gate is 0.2 V above ``vref``, which reads the ramp's
half-supply gates as conducting. The row stays in ``signoff/pending`` with its figures (1058, 1383 and 1111 ns at tt, ss_cold and ff_hot,
``signoff sim signoff/channel.toml channel --corner tt,ss_cold,ff_hot``) until one of the two is decided.
