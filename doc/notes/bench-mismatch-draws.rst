Mismatch samples moved by two added resistors
=============================================

Adding the two 480 Ohm feedback taps to the ladder current's loops in ``bias`` (``XLPRFB`` and ``XLVRFB``)
moved every mismatch figure of the channel, although the circuit around them did not change. The kit gives
``res_generic_po`` a mismatch term drawn with AGAUSS for each instance, so the two new resistors take draws and
every device after them in the netlist gets a different one. In the clean-clone runs of ``.ci/run`` before and
after the change, the auto-zero offset at 3 sigma of 30 samples went from 0.64 to 0.58 mV, the worst trimmed
offset of 10 samples from -0.18 to -0.21 mV, and the worst ``vref`` change after Sp opens from 0.003 to
0.0045 mV. The rows at the three corners, which run without mismatch, did not move.

Nothing was changed in the circuit. A new sample set is as valid as the old one, and the README and datasheet
give the figures of the new set.
