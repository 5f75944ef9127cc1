Recovery from an over-range frame
=================================

A photocurrent of a few picoamperes takes the integrator to the supply within a 250 ms frame, so a frame at the
supply is ordinary use, and the frame after it must meet the trimmed-offset row. ``benches/overrange.sp``
(``signoff sim signoff/channel.toml overrange --corner tt,ss_cold,ff_hot``) runs the start-up and trim, a whole
250 ms frame on 2 nA in which ``out`` sits at the supply for 249.4 ms, and two frames of 2 pA. The quad bench
rails slice 3 in the same way.

Fault
-----

Saux was one transmission gate from ``out`` to ``h``. With ``out`` at the supply its pfet has gate and source at
``vdd`` and conducts below threshold, so ``h`` followed ``out``: by 0.54 V at tt and 1.24 V at ff_hot at the end
of the frame. Four auto-zero cycles settle the aux loop by about three time constants, so the next frame started
with -2.18 mV at tt and -3.50 mV at ff_hot (+0.20 mV at ss_cold), and the quad's slice 3 read -2.16 and -3.50 mV.
The bench had held the rail for only 6.5 ms and judged only the second frame, which read -0.16 to -0.26 mV, and
at the crossing of ff, 1.98 V, 70 C with high passives even that frame missed, with -0.58 mV.

Fix
---

Saux became a T-switch. Two transmission gates of 2 um in series (``XSan1``, ``XSap1``, ``XSan2``, ``XSap2``)
keep the on-resistance of the former 1 um gate, and a minimum pfet ``XSam`` on ``ga`` holds their middle node
``ma`` at ``vref`` while ``az`` is low. The half on ``out`` then leaks into ``ma`` and through the clamp into
``vref``, and the half on ``h`` has only the clamp's drop across it. The clamp's gate is ``ga`` alone, so it turns
on only once the nfets are off. Sr is the same circuit from ``vref`` to ``vr``, so ``vr`` still takes the same
charge and sees the same junctions as ``h``. The two T-switches and their clamps are drawn in the row of
``switches`` beside the gate drivers, which adds six devices (63 in all) and takes the cell from 17,704 to
22,106 um2.

The first attempt mended the fault at the three corners. On the extracted core, with the rest of the channel from
its schematics and the window's two empty cycles of that time, ``h`` ended the rail within 0.9 mV of ``vref`` and
the first frame after it read +0.178, +0.214 and +0.030 mV at tt, ss_cold and ff_hot (second frame -0.158, -0.145
and -0.197 mV). With the three empty cycles described under Crossings, the clean-clone run of ``.ci/run`` reads
-0.023, +0.028 and -0.152 mV (second frame -0.164, -0.151 and -0.200 mV). The T-switches alone moved the phase
margins, the leakage, the noise, the slope, the trimmed offset and the supply current by at most 2 % of their limits
(the trimmed offset at ss_cold, from -0.101 to -0.111 mV) in the clean-clone run of ``.ci/run`` that followed them.

Review of the change
--------------------

The change was read by a reviewer who had no part in it, with the specification, the plan and the new schematic. It
found the layout not yet redrawn, the Sr copies of the ``vref`` and start-up benches and their test still on the old
single gate, and the planted fault ``well_to_vss`` no longer applying, all of which were mended in the same change
and are covered by ``lvs:switches``, the tests and the fault run. On the schematic it found the T-switches'
junctions putting about 53 fA on each of ``h`` and ``vr`` at ff_hot against 8 fA before, equal on the two, and the
clamp carrying 12.8 nA into ``vref`` with ``out`` at the supply, which moved ``ma`` by under 5 mV. It also found
that the ss_cold figure is not set by ``h``: during the rail the photocurrent pulls ``pd`` 0.48 V below ``vref``
through S2's junction, and the OTA's recovery in the next window leaves about +0.2 mV, as it did before the change.
The waveforms of the tt run of that change showed the same: ``pd`` sits 0.45 V below ``vref`` through the rail while
``h`` stays within 0.75 mV of it, ``out`` is back within 2 mV of ``vref`` at the end of the empty phase, and ``h``
dips 6.9 mV during auto-zero and ends 2.4 mV low. With the two empty cycles of that time the frame read +0.178 mV,
0.33 mV above the -0.152 mV of a frame that followed a 0.5 V ramp.

Crossings
---------

``make crossings`` on the mended core met the second-frame row at every crossing, -0.18 mV at ff, 1.98 V, 70 C
with high passives where it had missed. The first frame after the rail still missed at ss, 1.98 V, 0 C with
-1.15 mV, which the old cell had given too (-1.29 mV after its shorter rail). There ``h`` holds within 2.4 mV of
``vref``. The OTA slews down from 1.98 V at 0.45 V/us and was still 57 mV above its level when auto-zero started
after two empty cycles, Saux passed that onto ``h``, and four cycles left ``h`` about 6 mV off.

The window's empty phase now has three cycles and its reset two, so the window still lasts 10 cycles. The reset only
brings ``out`` from the auto-zero level to ``pd``, because the integrate loop, not the reset, sets ``pd`` against
``vref``, and what it leaves unsettled is a constant on the ramp's start that double sampling removes. The first try
(``signoff sim benches/crossings.toml overrange --corner ss_1v98_0c``) read +0.244 mV in the first frame after the
rail and -0.153 mV in the second. The deck of that crossing, rerun alone with its waveforms written (+0.244 mV
again), shows ``out`` 1.25 V above ``vref`` as the empty phase starts, 0.25 mV above it when auto-zero starts 3 us
later (57 mV before), and ``h`` ending auto-zero 2.9 mV below ``vref``, where it nulls the offset. ``make
crossings`` then gave -0.160 to +0.244 mV in the first frame and -0.177 to -0.144 mV in the second over the six
crossings, and every other row as before. The trimmed offset of the channel bench moved by -0.006 to -0.030 mV at
the crossings (-0.185 mV at tt, 1.98 V, 0 C), which fits auto-zero now starting from a better settled output after
the 0.5 V frame as well. That cause was not checked in the waveforms.

The change of phases was read by a reviewer who had no part in it, with the specification and the changed plan
only. Its four cases and what covers them:

- The plan's 3.5 uA into 12 pF is 0.29 V/us, at which ``out`` would still be 0.23 V high after a trial whose
  evaluate railed, at 1.05 MHz. In slew the folding sink takes its whole current from ``out``, and the crossing
  run shows 0.45 V/us at ss, 1.98 V, 0 C. The rows ``overrange_next_frame`` at every corner, ``make crossings`` and
  ``trim_high`` cover the consequence. The proposed row on ``out`` at the end of the empty phase was not added,
  and no bench runs the transistors at 1.05 MHz.
- A reset doublet below the unity-gain frequency would drain Cf too slowly. S1 and S2 are about 1.5 kOhm each at
  ss_cold, which puts the doublet above 10 MHz (row ``phase_margin_reset``).
- A first trial with ``h`` near 0 V would take the aux pair out of its linear range. Ten empty and auto-zero
  passes run before the first trial, and ``trim_high`` starts from a discharged ``h``.
- The budget of the offset after auto-zero leaves out the aux loop's incomplete settling. The ``offset`` bench runs
  the real phases at 1 MHz, so its 3-sigma figure of 30 samples includes that term. It was not run at 1.05 MHz.

The reviewer's worked cases that held: the shorter reset settles a 100 mV step in 17 time constants and leaves
only a constant, a trial has no reset phase, a dark frame leaves under 1 mV on Cf, and a trial's evaluate still
lasts 22.9 us at 1.05 MHz.

The first crossings run on the mended core also found the ``vref`` bench without figures at tt, 1.98 V, 0 C, because
the bench's copy of Sr left the middle node of its two nfets floating while they were off, and the kick transient
found no operating point. The copy now carries Sr's clamp as well.
