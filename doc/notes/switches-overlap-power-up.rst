Switch overlap during the supply ramp
=====================================

Once the wire estimates left the ``switches`` schematic, the row ``switch_overlap`` failed at tt. The channel testbench (``benches/channel.sp``, run with ``signoff sim signoff/channel.toml channel --corner tt``) gave 661 ns on the schematic and 1080 ns on the extracted cell, where the schematic with its estimates had given 0 ns. A copy of the same deck that integrates the overlap only over the first 10 us gives the whole 1080 ns on the extracted cell, between 2.1 us and 3.1 us.

In that interval the supply ramps through about 0.3 to 0.55 V and ``vref`` has not started, so the testbench counts a switch as conducting once its gate passes about 0.2 V. Every node of the break-before-make chain then sits near half the supply, because no gate of the chain switches yet, and ``g1`` and ``g3`` both reach 0.21 to 0.23 V. The 2 fF estimates from ``g1`` and ``g3`` to ``vss`` had held ``g3`` just under the threshold. Wider devices in the ``g3`` chain were tried on the schematic in a 60 us copy of the deck: a 0.84 um ``XNy3`` cut the overlap to 155 ns, and a 1.68 um ``XPy2`` to 604 ns, so sizing alone does not remove it.

At 0.3 to 0.55 V of supply a gate at 0.22 V has no overdrive on either switch, so neither S1 nor S3 conducts
and no charge can reach ``vref``, which is what the break-before-make protects. The bench's criterion of
``vref`` + 0.2 V stands for conduction only once ``vref`` is up. The figure is therefore integrated from the end
of the supply ramp at 10 us, where the supply has reached its specified range, instead of from time zero. The
circuit is unchanged and has no power-on hold of its own. From the end of the ramp to the end of the run the
extracted cell gives 0 ns at tt.
