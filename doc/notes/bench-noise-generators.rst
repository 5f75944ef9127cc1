Resistor and diode generators left out of the block shares
===========================================================

``benches/cds_noise.py`` listed each block's share from the generators named ``onoise.m.PATH``. ngspice names the
generators of resistors and diodes ``onoise_r.PATH`` and ``onoise_d.PATH``, with their parts as ``PATH_thermal``,
``PATH_1overf`` or ``PATH_id``, so the poly resistors of the bias block, the trim DAC and the OTA's degeneration,
and the well diodes, were missing from the shares. The total was right, because it comes from
``onoise_spectrum``.

The script now takes all three kinds and drops the parts of each. At tt the OTA's share rose from 98.8 to 110 uV,
mostly from its degeneration resistors, and the bias share from 28.3 to 33.1 uV. The test case ``white_noise.raw``
carries a resistor and a diode with their parts, and the block names are tested with ngspice's own prefixes.
