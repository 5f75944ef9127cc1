Switch overlap during the supply ramp
=====================================

Once the wire estimates left the ``switches`` schematic, the row ``switch_overlap`` failed at tt. The channel testbench (``benches/channel.sp``, run with ``signoff sim signoff/channel.toml channel --corner tt``) gave 661 ns on the schematic and 1080 ns on the extracted cell, where the schematic with its estimates had given 0 ns. A copy of the same deck that integrates the overlap only over the first 10 us gives the whole 1080 ns on the extracted cell, between 2.1 us and 3.1 us.

In that interval the supply ramps through about 0.3 to 0.55 V and ``vref`` has not started, so the testbench counts a switch as conducting once its gate passes about 0.2 V. Every node of the break-before-make chain then sits near half the supply, because no gate of the chain switches yet, and ``g1`` and ``g3`` both reach 0.21 to 0.23 V. The 2 fF estimates from ``g1`` and ``g3`` to ``vss`` had held ``g3`` just under the threshold. Wider devices in the ``g3`` chain were tried on the schematic in a 60 us copy of the deck: a 0.84 um ``XNy3`` cut the overlap to 155 ns, and a 1.68 um ``XPy2`` to 604 ns, so sizing alone does not remove it.

The row stays on the pending list. A fix has to keep ``g3`` low while the supply is too low for the gates to switch, or the row has to define conduction against the ramping supply, which is a change to the row and not to the circuit.
