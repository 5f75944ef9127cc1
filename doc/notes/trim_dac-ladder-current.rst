Trim DAC ladder current from rtop and a VBE over generic poly
=============================================================

The span of the trim DAC is the ladder current times the ladder's ``res_generic_po``. With ``ib_dac`` from the
beta multiplier (set by ``res_high_po``) it read 6.22, 5.91 and 7.01 mV at tt, ss_cold and ff_hot (see the note
"Trim DAC span at the corners"). After finding R16 of the design review, ``ib_dac`` is now the sum of two currents, each
a voltage over ``res_generic_po`` of the ladder's width, so that the span is a voltage times a ratio of like
resistors:

- ``V(rtop)/RP``, the beta multiplier's resistor drop copied onto RP (128 kOhm);
- ``VBE/RV``, the base-emitter voltage of ``sky130_fd_pr__pnp_05v5_W3p40L3p40`` at one 0.25 uA unit of the
  bias mirror, copied onto RV (1.62 MOhm).

Weighting
---------

A temperature sweep of the bias cell at tt gave ``rtop`` 73.0, 78.4 and 84.1 mV at 0, 35 and 70 C (0.16 mV/K,
0.20 %/K at 35 C) and VBE 696.8, 627.3 and 556.2 mV (-2.0 mV/K, -0.32 %/K). ``rtop`` is less than PTAT
(0.33 %/K) because the beta multiplier's devices are in moderate inversion and XN2 has its body on ``vss``. Zero
slope of the sum needs RV/RP = 2.01/0.159 = 12.6, which gives 0.61 uA from ``rtop`` and 0.39 uA from VBE at
35 C rather than the plan's equal shares. The sum of the two voltages, weighted so, moves 0.06 % from 0 to 70 C
at tt. The current itself falls with the poly's tc1 of 0.089 %/K, which the ladder's rise cancels.

The three ``res_generic_po`` (RP, RV and the ladder) are all 1 um wide. ``sw_polycd`` moves the effective width
by 22 nm between ss and ff, 1.1 % of a 2 um strip and 2.3 % of a 1 um strip, so a 2 um ladder over 1 um current
resistors would have moved the span by 1.2 % with the process. The ladder segment is now w = 1, l = 0.978
(50 Ohm, 0.1 mV at 2 uA); RP is four 32 kOhm strips of 627 um and RV sixteen 101 kOhm strips of 1984 um
(about 34,000 squares, 32,000 um2 of poly: the largest item of the bias cell in layout).

Circuit
-------

Each voltage is copied by a one-stage amplifier driving an nfet follower whose source carries the resistor; the
follower's drain current is taken by a pfet diode and copied 1:1 into ``ib_dac``. A first sketch drove the
resistor from a pfet at the amplifier's output. Its gain, gm times RV (about 10), made the loop's unity gain
frequency need hundreds of pF on the amplifier's output to stay under the pole of RV's own capacitance (about
4 pF spread along 1.6 MOhm). The follower gives a gain under 1, so the dominant pole on the amplifier's output
(5.8 pF for the VBE loop, 0.7 pF for the ``rtop`` loop) holds the phase margin at 82 to 90 degrees at
tt, ss_cold and ff_hot (loop broken at the follower's gate: unity gain at 55 to 74 kHz and 220 to 270 kHz).

- ``rtop`` copy: a pfet_01v8 pair (well on ``vdd``, so its source sits about 1.1 V over the 77 mV input) with
  its tail from ``pgate`` and an nfet mirror load.
- VBE copy: an nfet_01v8_lvt pair with its tail a copy of XN1 on ``ngate`` and a pfet mirror load.

Both loops start by themselves once the beta multiplier runs: with no current the feedback input sits at
``vss``, the pair's other side takes the whole tail and the output rises, turning the follower on. Their inputs
on ``rtop`` and ``ngate`` are gates only. The new branches draw about 2.8 uA and replace the four 0.25 uA units
that fed ``ib_dac`` before, 1.7 uA net.

Attempts
--------

Each attempt ran ``signoff sim signoff/channel.toml dac`` at tt, ss_cold and ff_hot and
``signoff sim benches/crossings.toml dac`` at the six crossings (figures in mV; rows 5.89 to 6.51 for the span,
3.04 to 3.36 for each end).

Attempt 1: pairs W/L 4/2, mirror loads 2/8 (nfet) and 1/8 (pfet), ladder l = 0.985. Every dac row met:

=================  ======  ======  =======
corner             span    top     bottom
=================  ======  ======  =======
tt                 6.208   3.199   -3.209
ss_cold            6.019   3.078   -3.135
ff_hot             6.415   3.326   -3.296
ff_1v62_70c        6.225   3.199   -3.227
ss_1v98_0c         6.237   3.226   -3.212
ss_1v62_0c_low     6.128   3.131   -3.195
ff_1v98_70c_high   6.303   3.274   -3.232
tt_1v62_70c        6.138   3.154   -3.182
tt_1v98_0c         6.298   3.258   -3.243
=================  ======  ======  =======

A dev run with the kit's mismatch (``MC_MM_SWITCH = 1``, 32 seeds at tt, outside sign-off) gave a standard
deviation of 3.5 % on ``ib_dac`` against 2.0 % for the old beta-multiplier copy: the offsets of the two
amplifiers had standard deviations of 3.5 mV (on 77 mV) and 3.9 mV. The small pairs and the weak-inversion loads, whose gm equals the
pair's, put their threshold mismatch at the input in full.

Attempt 2 (the design as committed): pairs 16/4 (64 um2), mirror loads 1/16 in strong inversion, ladder
l = 0.978 to put tt back on 3.2 mV. Every dac row met, the steps 0.192 to 0.208 mV, the centre under 1e-6 mV:

=================  ======  ======  =======
corner             span    top     bottom
=================  ======  ======  =======
tt                 6.208   3.199   -3.209
ss_cold            6.021   3.079   -3.136
ff_hot             6.412   3.325   -3.294
ff_1v62_70c        6.228   3.201   -3.229
ss_1v98_0c         6.234   3.224   -3.210
ss_1v62_0c_low     6.128   3.131   -3.195
ff_1v98_70c_high   6.301   3.273   -3.231
tt_1v62_70c        6.144   3.157   -3.185
tt_1v98_0c         6.293   3.256   -3.241
=================  ======  ======  =======

The same mismatch run gave 2.3 % on ``ib_dac`` (amplifier offsets of 1.7 and 1.5 mV standard deviation) and 3.7 % on the ladder's
top-to-bottom voltage, against 3.4 % for the old design, in which the ladder's own mirrors dominate.

Where the remaining spread comes from
-------------------------------------

The worst margins are the top end at ff_hot (3.325 against 3.36) and at ss_cold (3.079 against 3.04). Those two
corners put the supply and the temperature on the same side. At tt and 27 C the ladder's two ends together move
from 6.30 to 6.51 mV between 1.62 and 1.98 V (plus or minus 1.65 %):

- ``rtop`` moves from 76.2 to 78.1 mV with the supply (the beta multiplier's mirror has different VDS on its two
  sides), 0.75 % of the span each way through its 0.6 share;
- the ladder's top source follows XMFEED, whose drain (``pgate`` of the DAC) moves with ``vdd``: the top end
  moves 1 % more than the bottom end, and the difference flows into ``vref`` (26.8 to -13.6 nA). Longer pfets
  in that mirror made it worse, and a longer XMFEED alone breaks its match with XMREF; it was left as it is;
- the VBE amplifier's systematic offset, -3.9 mV at ss_cold to +1.4 mV at ff_hot, about 0.2 % of the span.
  At 1.62 V and 0 C the VBE follower keeps only 0.1 V of VDS and its load about 0.3 V, which is where this
  offset and the drop of the loop gain (34 dB against 42 dB at tt) come from.

The process and resistor corners alone move the weighted sum of the two voltages by -0.9 % (ss, res high) to
+1.3 % (ff, res low). Tilting the weighting toward a falling span would trade the main corners against the
crossings (tt_1v98_0c and tt_1v62_70c) and was not done: the plan asks for zero slope.

The rest of the bias
--------------------

Attempt 2 at tt, ss_cold and ff_hot: start-up after the 10 us ramp 18.1, 16.4 and 15.3 us (ib_dac settles with
the other references); ``vref`` within 1 mV 125, 145 and 106 us; ``vref`` phase margin 67.7, 67.3 and 68.3 deg;
``vref`` output impedance 1.91, 2.21 and 1.68 kOhm, all as before. The noise bench at tt reads 148.2 uV, the
bias term 31.7 uV: the new devices give 0.24 uV together at the output
(the resistors and the pnp make noise in ``.noise``; the pnp 0.003 uV), because the ladder's noise reaches ``vref`` only through the difference of its top and bottom
currents, which both follow ``ib``. The channel bench at tt reads 37.04 uA of supply (35.3 before), trim code
15, offset after trim -0.145 mV and gain 1.982 V/s.

Kit notes
---------

- In the kit's ngspice library (``combined/continuous/models_bjt.spice``) ``sky130_fd_pr__pnp_05v5_W3p40L3p40``
  has three pins, collector, base and emitter, and ties the substrate to the collector; the copy under
  ``libs.ref`` names the same pins. Nothing odd was met: VBE at 0.25 uA is 627 mV at 35 C and falls 2.0 mV/K,
  and the operating points converged at every corner.
- ``res_generic_po`` is a plain resistor with tc1 = 0.89e-3/K and tc2 = 0.84e-6/K on the circuit's tnom; it has
  no parasitic capacitance, so the cell carries estimated wire loads for RP and RV (0.11 fF/um2 of poly over
  field and its edges).
- ngspice names a bipolar transistor's noise generators ``onoise_q.PATH`` (``PATH_ib``, ``PATH_ic``,
  ``PATH_1overf``, and so on), a fourth prefix beside ``onoise.``, ``onoise_r.`` and ``onoise_d.``.
  ``benches/cds_noise.py`` grouped the per-block terms by the first three only, so the pnp was missing from
  ``term_bias_uv``, while the totals (``noise_amplifier_uv``, ``noise_uv``) come from ``onoise_spectrum`` and
  included it. Its share, taken by hand from the tt raw file with the script's own weighting, is 0.003 uV. The
  script now takes ``onoise_q.`` as well, and its test case holds a bipolar.
