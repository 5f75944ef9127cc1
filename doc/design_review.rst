Design review
=============

The channel plan was reviewed before design work by reviewers who saw only the requirements and the plan. Each
finding below came with a failing case. No requirement was eased. The last column names the bench, row or test
that covers the finding; rows are those of ``signoff/channel.toml``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - ngspice adds gmin times the junction voltage to every MOS junction. With the default 1e-12 S an nfet on
       ``pd`` at 0.70 V sinks 0.70 pA, a third of the signal, and the leakage bench reads 700 fA.
     - Blocks the design
     - Every configuration sets ``gmin=1e-15``. The photodiode is a capacitor with current sources, never a
       diode element.
     - ``leakage`` bench repeats its figure at 1e-16 S (row ``leakage_gmin``)
   * - R2
     - In integration Cf is the only path from ``out`` to ``pd``, so an operating point rails the OTA and the noise
       and phase-margin figures describe a saturated amplifier.
     - Fails rows
     - The noise bench and the integrate case of the stability bench close the DC loop with a noiseless 1e13 ohm
       element across Cf and hold ``h`` at its auto-zero level the same way.
     - rows ``noise_operating_point`` and ``stability_operating_point``
   * - R3
     - A drain junction on ``pd`` leaks about 70 fA at 70 C whatever the channel length, over the 50 fA limit.
     - Fails a row
     - S1 and S2 sit in an isolated p-well tied to the held middle node, so the ``pd`` diffusion sees only the
       offset.
     - ``leakage`` at every corner on the extracted cell; planted faults ``well_to_vss`` (schematic, caught by LVS)
       and ``switch_well_no_deep_nwell`` (layout, caught by LVS and ``leakage``)
   * - R4
     - cap_mim_m3_1 alone gives 2.28 V/s at ff_hot, which left no room under a 2.3 V/s ceiling.
     - Fails a row
     - The every-corner gain row spans the capacitor's own spread widened by the 5 % slope limit.
     - ``channel`` at every corner (rows ``gain`` and ``slope``)
   * - R5
     - At 100 pA the first 10 mV step includes the jump from S2's charge at reset release, so the start slope
       reads high and the span collapses.
     - Fails a row falsely
     - Steps start 0.1 ms after the reset ends and are judged on both sides of the first step's slope.
     - ``swing`` and the tests of ``benches/swing_span.py``
   * - R6
     - The after-trim row runs without mismatch, where the comparator's offset and the search's truncation never
       show.
     - Degrades margin
     - Odd DAC taps, a 24-cycle evaluate phase, and a trim row under 10 mismatch samples.
     - row ``trim_mismatch``
   * - R7
     - The noise budget left out the tree's series resistance, the ``vref`` path and the OTA's bare load.
     - Degrades margin
     - Cc of 10 pF in the core, the tree under 10 kOhm at ss_cold, and at least 27 pF on ``vref``.
     - ``noise`` at every corner, with each block's share in its log
   * - R8
     - The reset loop's switch resistance forms a doublet with Cf near the loop's unity-gain frequency.
     - Degrades margin
     - The doublet is kept a decade away from the unity-gain frequency.
     - row ``phase_margin_reset`` at every corner
   * - R9
     - At the start of auto-zero Cf's 0.5 pC flows into ``vref`` and leaves it low at the end of auto-zero.
     - Fails a row
     - Every window opens with an empty phase, S1 and S2 on with S3 off. S1 and S3 never conduct together.
     - ``channel`` measures the trimmed offset in its second frame; row ``switch_overlap``, missed on the
       extracted switches during the supply ramp and listed in ``signoff/pending``
   * - R10
     - An undegenerated aux pair saturates near 15 mV of main-pair offset and cannot null the 3-sigma case.
     - Fails a row
     - The aux pair is source-degenerated on a 4 uA tail and stays linear over plus or minus 150 mV.
     - ``offset`` under 30 mismatch samples, printing ``h_minus_vref_mv``

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - Nothing makes the trim search wait for the bias. A host that releases ``rst_n`` with the supply lets the
       first three decisions fall within 93 us, before the reference has settled.
     - Fails a row
     - ``rst_n`` may rise once the supply is valid. ``trim_search`` counts 256 cycles before its first step.
     - ``channel`` releases ``rst_n`` 2 us after the supply ramp (row ``vref_at_trim``); row ``vref_startup``
   * - R12
     - At power-up ``h`` starts at 0 V, and four auto-zero cycles leave it about 10 mV low, so the first decision
       can be wrong by 1.2 mV at the input.
     - Fails a row
     - Empty and auto-zero passes with no decision run before the first trial: three at first, ten since the
       aux reference is sampled, so that ``vref`` has settled from the first charge of Cr (see R15).
     - ``channel`` and ``trim`` start from a discharged ``h``; ``trim_high`` adds a charge on ``h`` at every fall of
       ``az`` so that the search must end near code 25 (rows ``trim_high_offset`` and ``trim_high_code``)
   * - R13
     - No figure measures the DAC's span or its outer codes, so a ladder of half the span passes every row.
     - Fails a row
     - A DAC bench measures every code and both ladder ends.
     - ``dac`` (rows ``dac_span``, ``dac_step_min``, ``dac_step_max``, ``dac_top``, ``dac_bottom``,
       ``dac_centre``)
   * - R14
     - A sign-only search on the odd taps still truncates. The search ends on the largest code whose pedestal
       leaves the input negative, so the residual lies between -0.2 mV and 0 whatever the taps' position.
     - Degrades margin
     - None yet. Rounding needs the trial to use the even tap below the final odd tap, which the DAC ports do not
       carry. The 0.5 mV row keeps 0.3 mV for the comparator and the finite gain.
     - row ``trim_mismatch``; the stretch row ``offset_trimmed_stretch`` is printed

Review of the sampled pedestal
------------------------------

The first noise run gave 835 uV at tt against 300 uV, because the ladder current's noise flowed into ``vref`` and
reached ``pd`` through ``vp``. The plan was changed so that ``vp`` and the aux reference ``vr`` are sampled onto
capacitors and held through the frame, and the changed plan was read by a reviewer who had no part in it, with
only the requirements and the plan. The findings below were checked against the first cut's netlists and runs
before the change was built.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R15
     - Once ``vp`` is held, whatever moves ``vref`` moves ``pd`` against it. In auto-zero ``out`` swings to ``h``
       and Cf pushes up to about 45 fC into ``vref`` through its 135 kOhm. In the first cut's 30 mismatch samples
       ``vref`` at the start of the reset sat -0.56 to +0.41 mV from its value 1 ms later, which a held ``vp``
       keeps for the whole frame. In evaluate the open-loop ramp pushes Cf's current into ``vref`` as well and
       more than halves the evaluate gain.
     - Fails a row
     - ``vref`` is driven by a unity-gain buffer in ``bias`` with under 3 kOhm up to 1 MHz.
     - ``offset`` under 30 mismatch samples (row ``vref_held_sample``); ``trim`` (row ``trim_mismatch``);
       ``vref`` (rows ``vref_phase_margin`` and ``vref_impedance``); ``startup`` with the new loads on ``vref``
   * - R16
     - The beta multiplier runs in weak inversion, so a ladder current set by its PTAT drop through the ladder's
       own poly still moves the span with absolute temperature: 5.64 mV at 0 C and 7.09 mV at 70 C against
       5.89 to 6.51 mV.
     - Fails a row
     - The ladder current is the sum of the beta multiplier's resistor drop and the base-emitter voltage of the
       kit's vertical PNP, each copied onto generic poly as wide as the ladder's. The drop proved less than PTAT
       (0.20 %/K), so the two are weighted 0.61 uA to 0.39 uA for zero slope near 35 C.
     - ``dac`` at every corner (rows ``dac_span``, ``dac_top``, ``dac_bottom``) and at the six crossings of
       ``make crossings``
   * - R17
     - BSIM4 in ngspice gives a diffusion no junction noise. S2's diffusion on ``pd`` has about 6 pS at ff_hot,
       worth about 140 uV at the output over 250 ms, and the same conductance on ``vp`` lets Cp relax towards
       ``tap`` within the frame, so part of its kT/C survives the double sampling.
     - Degrades margin
     - The noise figure adds the shot noise of each zero-bias diffusion on ``pd`` and ``vp`` from its conductance
       at that corner, as terms of their own. Sp stays minimum and Cp is 4 pF.
     - ``noise`` at every corner (``noise_junction_pd_uv`` and ``noise_junction_vp_uv``); tests of
       ``benches/cds_noise.py``

Review of the built plan
------------------------

The plan with the sampled pedestal, the ``vref`` buffer and the flat ladder current was read once more, after it
was built, by a reviewer who had no part in it and saw only the requirements and the plan. Each finding was then
checked against the built circuit and its runs.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R18
     - At power-up Ch, Cr and Cp hold 0 V. If the first trial followed the bias wait directly, ``vref`` would drop
       as Cr is first connected and the aux loop would not settle in four cycles, so the first bit would be
       decided by the start-up error.
     - Fails a row
     - None needed. The logic parks with ``rst`` and ``track`` high while ``rst_n`` is low and during the
       256-cycle wait, and ten empty and auto-zero passes run before the first trial (R12).
     - ``channel`` (rows ``vref_at_trim`` and ``offset_trimmed``), ``trim`` (row ``trim_mismatch``),
       ``trim_high``, and the logic bench, which checks the park levels and the ten passes
   * - R19
     - The plan does not require the clock to run during the trim. A host that gates the clock until its first
       frame stalls the trim, and frames are ignored until it ends.
     - Fails a row
     - The datasheet states that ``clk`` must run from the release of ``rst_n`` until ``trim_done`` rises and that
       ``rst_n`` is released once the supply is in range. Frames before ``trim_done`` are ignored.
     - logic bench (frames during the settling, the priming passes and a trial, a frame in the last strobe, a
       reset with the clock stopped, both clock limits)
   * - R20
     - A single-stage follower on 2 to 3 uA has about 30 to 70 kOhm of output resistance, so the ``vref``
       buffer cannot meet 3 kOhm without breaking the 40 uA supply row.
     - Fails a row
     - None needed. The buffer has two stages with a zero on its compensation and a large capacitor on ``vref``.
       It draws 2.1 to 3.1 uA and stays under 2.3 kOhm, and the channel draws 37.0 uA at tt.
     - ``vref`` (rows ``vref_impedance`` and ``vref_phase_margin``), ``channel`` (row ``supply_current``)
   * - R21
     - Each half of the flat ladder current is an amplifier loop with a state of zero current, and neither its
       start-up nor its stability was shown. A half that stays off leaves 0.4 to 0.6 of the span.
     - Fails a row
     - The halves are weighted 0.61 and 0.39 uA, 1.0 uA in all. The ``vref`` bench now breaks each loop at its
       amplifier's feedback gate (phase margin 82 to 85 degrees at the three corners), and the start-up bench
       shows the smaller half carrying at least 0.33 of the current at the end of both supply ramps.
     - ``vref`` (rows ``ladder_ptat_phase_margin`` and ``ladder_vbe_phase_margin``), ``startup`` (row
       ``ladder_startup``), ``dac`` (rows ``dac_span``, ``dac_top`` and ``dac_bottom``)
   * - R22
     - Each trial decides on one sample of ``vp``, which carries the kT/C of Cp (32 uV rms) and the wideband
       noise of the buffer and the tap (about 60 uV rms above 20 kHz). The transient benches are noiseless, so no
       run shows it. A decision that the noise flips moves the final code by one step.
     - Degrades margin
     - None. A flip needs the residual within about 0.18 mV (3 sigma) of a code boundary, and it then ends one
       code away, so the trimmed offset stays within one step of the noiseless figure. The worst noiseless figure
       is -0.21 mV, in the trim under mismatch, so the noise can bring it to about -0.41 mV, inside the 0.5 mV row
       and outside the 0.2 mV stretch row.
     - estimate only, no run
   * - R23
     - In a frame Sp opens on the same edge that closes S1 and S2 for the reset, and Saux opens with S2 at the
       end of auto-zero, while in a trial neither happens. A trim made on trials can then leave the frame's offset
       apart from the trial's by tens of microvolts.
     - Degrades margin
     - None. The trimmed offset is measured in a frame after a trim made on trials, so any such difference is in
       the figure. The comparator latches at the rise of ``cmp_clk``, one cycle before the next empty phase moves
       S1 and S2.
     - ``channel`` (rows ``offset_trimmed`` at every corner), ``trim`` (row ``trim_mismatch``)
   * - R24
     - After a rail, ``h`` followed ``out`` through Saux (-3.5 mV, ff_hot), and ``out`` began auto-zero 57 mV
       high (-1.15 mV, ss 1.98 V 0 C).
     - Fails a row
     - T-switch Saux and Sr, three empty cycles.
     - ``overrange_next_frame``, ``make crossings``
   * - R25
     - The plan's noise terms, summed, give about 250 uV at ff_hot before the buffer's own noise, which reaches
       ``pd`` through S2's off-state conductance.
     - Degrades margin
     - None needed. The noise bench runs with the buffer in place and gives 227 uV at ff_hot.
     - ``noise`` at every corner (term ``term_bias_uv``)

Review of the four channels on one bias
---------------------------------------

The plan gained a quad of four slices on one bias. A reviewer who had no part in it read the specification and
the whole plan and worked cases through the change, with the channel's measured currents as its figures. The
findings below were fixed in the plan before the quad was built. Rows of the quad are those of
``signoff/quad.toml``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R26
     - A bias with four ``ib`` and four ``idac`` outputs hands out 8 uA. Spare outputs that run into dummy loads
       in the single channel would take it from 37.0 to about 42 uA against 40 uA.
     - Fails a row
     - The spare outputs of the channel's bias sit on their own source rail and carry no current.
     - ``channel`` (row ``supply_current``); planted fault ``spare_outputs_to_vss``, which ties them all to
       ``vss`` (41.6 uA at tt); ``tests/test_references.py``
   * - R27
     - A quad bench of one frame cannot see a neighbour's rail, because the rail's kick arrives in the next
       window. At the corners the slices are identical, so only the systematic part of a kick shows.
     - Cannot be run as planned
     - The quad bench runs a second frame and reads the quiet slices again. A quad offset bench runs under
       mismatch samples with each slice's own draws and slice 3 at its rail.
     - ``quad`` (rows ``crosstalk_offset`` and ``crosstalk_held``); ``offset`` of the quad under 10 samples
       (row ``vref_held_sample``)
   * - R28
     - One class-A ``vref`` buffer for four slices keeps 0.3 uA of pull-up with four ladders, rises to about
       7 to 9 kOhm, takes about 450 us to start, and moves by 0.06 to 0.12 mV in a trial.
     - Fails rows
     - Each slice buffers the shared ``vref_raw`` into its own ``vref``.
     - ``vref`` of the channel (rows ``vref_impedance`` and ``vref_phase_margin``); ``startup`` of the quad
       (row ``vref_startup`` on every slice); ``quad`` (rows ``vref_at_trim`` and ``vref_at_trial`` on every
       slice)

Review of the quad as built
---------------------------

The build plan of the quad (the cells and their ports, how the currents are handed out, the logic, the benches
and their rows) was read by another reviewer who had no part in it, while the quad was being built. Its cases
were worked on the specification, the plan and draft netlists of the quad, with runs of its own on one thread.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R29
     - Each Newton iteration of the quad costs about 8 times one of the channel, for 3.6 times the transistors,
       and the trim's 81,750 iterations make the quad bench about 18 minutes at tt with the default solver. The
       quad configuration then cannot end within the 30 minutes of the continuous integration.
     - Cannot be run as planned
     - The quad benches run with KLU. Planted faults of the quad stay off the quad bench.
     - ``quad`` at tt with both solvers (16.3 and 9.4 minutes, offsets the same within 0.02 uV); the clean-clone
       run in the README
   * - R30
     - The window after slice 3's rail leaves slice 3 with -3.3 mV (tt) and -4.4 mV (ss_cold) of offset after
       auto-zero without mismatch, because four auto-zero cycles cannot bring ``h`` back from the supply. A row
       that pools it with the quiet slices fails.
     - Fails a row as planned
     - The quad offset bench prints the quiet slices' offset as ``offset_az_mv`` and slice 3's as
       ``offset_railed_mv``, which belongs to the recovery from an over-range frame.
     - ``offset`` of the quad; ``quad`` (row ``overrange_next_frame``)
   * - R31
     - ``ib`` sinks copied from the beta multiplier's weak-inversion nfet diode run 4.4 % high at tt and 5.9 %
       at ff_hot, with their drains 0.5 V above the diode's, and leave the channel at 39.7 uA against 40 uA.
     - Degrades margin
     - The sinks copy a strong-inversion diode fed by one unit of ``pgate``, within 0.5 % at the three corners
       (note "Reference sinks of the shared bias").
     - ``channel`` (row ``supply_current``, 38.6 uA at tt); ``startup`` of the quad, which reads every slice's
       currents
   * - R32
     - The plan puts the drains of the channel's spare outputs on ``vdd``. The ``ib`` outputs are nfet sinks,
       so each would draw its full 1 uA and the channel would read 41.6 uA.
     - Fails a row as written in the plan
     - Spare ``ib`` sinks sit on ``vss`` and spare ``idac`` sources on ``vdd``.
     - ``tests/test_references.py``; planted fault ``spare_outputs_to_vss``
   * - R33
     - Slice 1's step of 150 pA after the gain window integrates 0.31 pC, about 0.3 V, and 250 pA still gives
       only 0.44 V at ss_cold, so the second frame never follows a full-scale ramp as R9 asks.
     - Cannot be run as planned
     - Slice 1 ramps on 300 pA, and the bench prints its swing before the second frame.
     - ``quad`` (row ``ramped_swing``, at least 0.5 V at every corner)

Checks of the drawn core
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R34
     - The top cell ``core`` was never checked, and its schematic held nine modelling devices that the drawn cell
       lacks.
     - Fails a check
     - They sit beside the core instance in the slice.
     - ``lvs`` and ``drc`` of ``core`` in ``signoff/core.toml``
