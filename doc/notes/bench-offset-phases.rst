Offset bench phases
===================

The offset bench ran the trim logic through d_cosim from the supply ramp to its frame at 600 us, with the
comparator idle and the code held at 16, so each of its 30 mismatch samples clocked 620 cycles of priming passes
and trials that the figure does not use. A sample took 2 minutes at tt, and the 30 took an hour of CPU time of the
continuous integration's 200-minute budget, which the quad benches also need.

The bench now takes the phases from bench sources through the same 1 kOhm and 20 fF as the logic's outputs: six
priming passes while the buffer settles, a frame window at 300 us and the measured one at 400 us
(``benches/window_phases.spice``, shared with the quad's offset bench). A sample takes 10 s. At tt without
mismatch the figures agree with the logic-driven bench: 0.0341 against 0.0346 mV of offset, 0.085 against
0.078 mV of ``h - vref`` and 0.0024 against 0.0009 mV for the held ``vref``.

The swing bench ran the same logic-driven start for its 100 pA ramp and now takes the same bench phases, with its
ramp from 405 us. A run takes 31 s at tt instead of about 3 minutes, and the span is 0.87 V either way.
