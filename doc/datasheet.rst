FESCUE-LUMEN readout channel
============================

FESCUE-LUMEN is an auto-zeroed charge-integrating readout channel on SKY130 for one junction of a buried
quad-junction photodetector in a fluorescence lab-on-chip. The junction's photocurrent is integrated on a 1 pF
cap_mim_m3_1 feedback capacitor, so 2 pA gives 2 V/s and a 250 ms frame ramps 0.5 V. An auxiliary nulling input
auto-zeroes the folded-cascode OTA at the start of every frame, a T-switch whose middle node is held at ``vref``
keeps the reset switch's leakage off the input, and a 5-bit pedestal DAC, set at start-up by a successive search on
a StrongARM comparator's decisions, cancels what auto-zero leaves. The pedestal ``vp`` and the auxiliary pair's
reference ``vr`` are sampled onto capacitors before the reset and held through the frame, so the noise of the
reference and of the DAC ladder is frozen and the double sampling of the next stage removes it. An NMOS source
follower with its bulk tied to its source buffers the integrator output.

The quad, ``quad``, reads the four junctions of one detector with four slices on one bias. A slice is the
channel less the shared bias. The bias makes the filtered reference ``vref_raw`` once and hands each slice a
1 uA ``ib`` and the ladder current ``idac`` as currents, so the distance between the slices and the drop along the
rails move no slice's currents, and each slice buffers ``vref_raw`` into its own ``vref``. The single channel,
``channel``, is one bias and one slice.

The OTA and the switches with their capacitors form the drawn core. The bias, the ``vref`` buffer, the DAC, the
comparator and the follower are transistor-level schematics with estimated wire loads. The trim logic is
synthesisable SystemVerilog.

.. code-block:: text

                +----------------- Cf 1 pF ------------------+
                +---- S2 ----+---- S1 ----+                   |
                |            S3 to vref   |                   |
    pd >--------+------------------(-)    |                   |
    (2 pF)     tap -- Sp -- vp --------(+) OTA +-- integ (Cc 10 pF) -+--> follower --> out
    trim_dac (5 bit)      (Cp 4 pF)            |
                integ -- Saux -- h (Ch 6 pF) ---(-aux)
               vref -- Sr --- vr (Cr 6 pF) ---(+aux)  +--> comparator (integ against h) --> q --> trim logic
    bias: beta multiplier with start-up, vref_raw with its filter, ib and idac for each slice
    vref_buffer (in the slice): vref_raw onto vref, the slice's currents mirrored from ib

Every figure in this datasheet is marked with its source: *model* (``model/channel.py`` with parameters from
block simulations at the same corner), *schematic* (a bench whose netlist holds only schematic cells) or
*extracted* (a bench whose netlist holds the drawn ``ota`` and ``switches`` as extracted by Magic with their
capacitances). Unless a row names another run, the figures come from ``signoff run`` on
``signoff/channel.toml``, ``signoff/quad.toml`` and ``signoff/core.toml`` in ``.ci/run`` on a clean clone of this
tree. The plots are drawn by ``make
plots`` from one run of the ``channel``, ``stability``, ``vref`` and ``noise`` benches at tt, and the routed logic
by ``make flow-plot``.

Pins
----

The analog top levels are the subcircuits ``channel`` in ``cells/channel.spice`` and ``quad`` in
``cells/quad.spice``. The logic is the module ``channel_control`` in ``rtl/`` with its parameter ``CHANNELS``
(1 for the channel), and ``quad_control`` is its top for four slices.

.. list-table:: ``channel``
   :header-rows: 1
   :widths: 12 10 78

   * - Pin
     - Direction
     - Function
   * - ``vdd``, ``vss``
     - supply
     - 1.62 to 1.98 V
   * - ``pd``
     - input
     - photodiode cathode; the anode is the substrate, so the photocurrent leaves ``pd``
   * - ``out``
     - output
     - follower output, about one gate-source voltage below the integrator output; 10 pF load
   * - ``az``, ``hold``, ``rst``, ``track``
     - input, logic
     - switch phases from ``channel_control``
   * - ``cmp_clk``
     - input, logic
     - comparator strobe
   * - ``d0`` to ``d4``
     - input, logic
     - pedestal code, ``d4`` the most significant bit
   * - ``q``
     - output, logic
     - comparator decision, high when the pedestal is too large

.. list-table:: ``quad``
   :header-rows: 1
   :widths: 22 10 68

   * - Pin
     - Direction
     - Function
   * - ``vdd``, ``vss``
     - supply
     - 1.62 to 1.98 V, shared by the bias and the four slices
   * - ``pd0`` to ``pd3``
     - input
     - the four photodiode cathodes
   * - ``out0`` to ``out3``
     - output
     - the four follower outputs; 10 pF load each
   * - ``az``, ``hold``, ``rst``, ``track``, ``cmp_clk``
     - input, logic
     - switch phases and comparator strobe, shared by the four slices
   * - ``d0_k`` to ``d4_k``
     - input, logic
     - pedestal code of slice k, ``d4_k`` the most significant bit
   * - ``q0`` to ``q3``
     - output, logic
     - comparator decision of each slice

.. list-table:: ``channel_control``
   :header-rows: 1
   :widths: 12 10 78

   * - Port
     - Direction
     - Function
   * - ``clk``
     - input
     - 1 MHz within 5 %. It must run from the release of ``rst_n`` until ``trim_done`` rises, and then from two
       cycles before ``frame`` rises until the reset window ends. It may stop during integration.
   * - ``rst_n``
     - input
     - asynchronous reset, active low, released once the supply is within its range. While it is low the
       outputs park with ``rst`` and ``track`` high and the others low.
   * - ``frame``
     - input
     - a rising edge starts a frame; synchronised inside; ignored until the trim is done
   * - ``q[CHANNELS-1:0]``
     - input
     - comparator decision of each slice, read in the strobe cycle
   * - ``az``, ``hold``, ``rst``, ``track``, ``cmp_clk``
     - output
     - switch phases and comparator strobe, each from a register
   * - ``code[5*CHANNELS-1:0]``
     - output
     - pedestal codes, slice k's at ``code[5k+4:5k]`` to ``d4`` .. ``d0`` of that slice
   * - ``trim_done``
     - output
     - high once the start-up searches have ended

Operation
---------

Frames
^^^^^^

Each frame opens with a 10 us window of 3 empty, 4 auto-zero, 1 gap and 2 reset cycles of the 1 MHz clock, and then
integrates until the next rising edge of ``frame``. The empty phase shorts Cf with S3 open, so the OTA itself
removes the last ramp's charge. Its three cycles let the OTA slew back from the supply after an over-range frame (at
0.45 V/us at ss, 1.98 V, 0 C, note "Recovery from an over-range frame") before auto-zero starts. In auto-zero,
``pd`` is held at ``vref`` through S2 and S3 while Saux and Sr sample the OTA output onto Ch and ``vref`` onto Cr,
and the auxiliary pair nulls the OTA's offset. Sp samples the code's DAC tap onto Cp from the end of auto-zero to
the start of the reset, and ``vp`` is then held for the whole frame. The reset shorts Cf with the OTA in unity gain,
so every ramp starts at ``vref`` plus the residual offset. It only has to bring ``out`` from the auto-zero level to
``pd``, and what it leaves unsettled is a constant on the ramp's start, which double sampling removes. During
integration S3 holds the T-switch's middle node at ``vref``, so S2 has only the offset across it. Saux and Sr are
T-switches of the same kind, two transmission gates in series whose middle node a pfet holds at ``vref`` while
``az`` is low, so an OTA output at either rail leaves ``h`` where auto-zero put it.

.. list-table:: Phases (S1 = ``rst``, S2 = ``hold`` or ``rst``, S3 = not ``rst``, Saux = Sr = ``az``, Sp = ``track``)
   :header-rows: 1

   * - Phase
     - ``az``
     - ``hold``
     - ``rst``
     - ``track``
     - DAC tap
     - Cycles
   * - empty
     - 0
     - 0
     - 1
     - 1
     - code
     - 3
   * - auto-zero
     - 1
     - 1
     - 0
     - 1
     - centre
     - 4
   * - gap
     - 0
     - 0
     - 0
     - 1
     - code
     - 1
   * - reset
     - 0
     - 0
     - 1
     - 0
     - code
     - 2
   * - integrate
     - 0
     - 0
     - 0
     - 0
     - code
     - until ``frame``
   * - trial gap
     - 0
     - 1
     - 0
     - 1
     - trial code
     - 1
   * - trial evaluate
     - 0
     - 1
     - 0
     - 0
     - trial code
     - 24, then one ``cmp_clk`` cycle

The gate drivers in ``switches`` break before they make, so S1 and S3 do not conduct together once the supply is
up (see Limitations).

.. image:: frames.png
   :alt: the channel output over start-up, trim and two frames, and the 10 us window that opens a frame

Start-up trim
^^^^^^^^^^^^^

After ``rst_n`` rises, the logic waits 256 cycles for the bias and ``vref`` to settle and runs ten auto-zero
passes with no decision, so Ch, Cr and the ``vref`` buffer have settled from their first charge. It then runs
five trials, most significant bit first. Each trial is an empty phase, an auto-zero, a one-cycle trial gap in which
Sp takes the trial code's tap, and 24 cycles in which the OTA runs open loop with ``pd`` held at ``vref``, so its
output leaves the auto-zero level held on ``h`` at a rate set by the sign of the residual offset plus the pedestal.
The comparator reads the OTA output against ``h``, and the bit is kept when ``q`` is low. Code k puts the pedestal
at (k - 15.5) x 0.2 mV at the OTA input. In the quad every slice runs its own search on its own comparator in
the same five trials, and ``trim_done`` rises after the fifth. Frames requested before ``trim_done`` rises are
ignored, and a frame serves every slice at once.

.. image:: trim-search.png
   :alt: the OTA output against h during the five trials, and the code

Electrical characteristics
--------------------------

The corners are those of the specification:

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - tt
     - typical
     - 1.8 V
     - 27 C
     - typical
   * - ss_cold
     - slow
     - 1.62 V
     - 0 C
     - high
   * - ff_hot
     - fast
     - 1.98 V
     - 70 C
     - low

.. list-table:: Figures of the channel
   :header-rows: 1
   :widths: 34 16 8 8 8 10 16

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
     - Bench
   * - Integration gain at 2 pA, channel output (V/s)
     - 1.9 to 2.1 at tt, 1.69 to 2.39
     - 1.970
     - 1.752
     - 2.228
     - extracted
     - ``channel``
   * - Slope against 1/C of Cf as drawn, 20 ms window (%)
     - -5 to 5
     - -1.01
     - -1.08
     - -1.13
     - extracted
     - ``channel``
   * - Input offset after the start-up trim, in a 2 pA frame after a 0.5 V frame (mV)
     - -0.5 to 0.5 (stretch -0.2 to 0.2)
     - -0.168
     - -0.156
     - -0.191
     - extracted
     - ``channel``
   * - Input offset after trim, in the dark frame that follows it, worst of 10 mismatch samples (mV)
     - -0.5 to 0.5
     - -0.20
     -
     -
     - extracted
     - ``trim``
   * - Input offset after auto-zero, 3 sigma of 30 samples (mV)
     - 3
     - 0.46
     - 0.77 (1)
     -
     - extracted
     - ``offset``
   * - Reset-switch leakage into ``pd``, 0.5 V across the switch (fA)
     - 50
     - 0.045
     - 0.0087
     - 4.19
     - extracted
     - ``leakage`` (``signoff/core.toml``)
   * - Output noise, zero photocurrent, 250 ms double sampling (uV rms)
     - 300
     - 156
     - 143
     - 231
     - extracted
     - ``noise``
   * - Phase margin, auto-zero (deg)
     - 60
     - 89.9
     - 87.4
     - 89.8
     - extracted
     - ``stability``
   * - Phase margin, reset (deg)
     - 60
     - 84.5
     - 82.6
     - 84.3
     - extracted
     - ``stability``
   * - Phase margin, integrate (deg)
     - 60
     - 87.9
     - 88.1
     - 87.6
     - extracted
     - ``stability``
   * - Phase margin of the ``vref`` buffer, worst load (deg)
     - 60
     - 68.4
     - 68.3
     - 68.8
     - schematic
     - ``vref``
   * - Output impedance of ``vref``, 1 Hz to 1 MHz (kOhm)
     - 3
     - 1.97
     - 2.32
     - 1.72
     - schematic
     - ``vref``
   * - Output span after the follower (V)
     - at least 0.5
     - 0.87
     - 0.71
     - 1.02
     - extracted
     - ``swing``
   * - Supply current during integration (uA)
     - 40 at tt
     - 38.6
     -
     -
     - extracted
     - ``channel``
   * - Bias start-up after a 10 us supply ramp (us)
     - 100
     - 12.7
     - 18.4
     - 10.2
     - schematic
     - ``startup``
   * - ``vref`` within 1 mV after a 10 us supply ramp (us)
     - 200
     - 131
     - 153
     - 111
     - schematic
     - ``startup``
   * - ``vref`` when Sp opens against 1 ms later, worst of 30 samples (mV)
     - 0.1
     - 0.0053
     -
     -
     - extracted
     - ``offset``
   * - ``vref`` movement during a trial, worst of five (mV)
     - 0.05
     - 0.012
     - 0.013
     - 0.018
     - extracted
     - ``channel``
   * - DAC span, code 0 to 31 (mV)
     - 5.89 to 6.51
     - 6.21
     - 6.02
     - 6.41
     - schematic
     - ``dac``
   * - DAC ladder top against ``vref`` (mV)
     - 3.04 to 3.36
     - 3.20
     - 3.08
     - 3.32
     - schematic
     - ``dac``
   * - DAC ladder bottom against ``vref`` (mV)
     - -3.36 to -3.04
     - -3.21
     - -3.14
     - -3.29
     - schematic
     - ``dac``
   * - Input offset in the first frame after 249.4 to 249.5 ms of a 250 ms frame at the supply (mV)
     - -0.5 to 0.5
     - -0.023
     - 0.028
     - -0.152
     - extracted
     - ``overrange``
   * - Input offset in the second frame after it (mV)
     - -0.5 to 0.5
     - -0.164
     - -0.151
     - -0.200
     - extracted
     - ``overrange``
   * - Phase margin of the ladder current's two loops, worse of the two (deg)
     - 60
     - 83.3
     - 83.5
     - 82.4
     - schematic
     - ``vref``
   * - Smaller share of the ladder current in either loop after a supply ramp
     - at least 0.25
     - 0.397
     - 0.437
     - 0.337
     - schematic
     - ``startup``
   * - Final trim code
     -
     - 15
     - 15
     - 15
     - extracted
     - ``channel``
   * - Time with S1 and S3 both conducting, whole run (ns)
     - 0
     - 998
     - 1145
     - 980
     - extracted
     - ``channel``, missed (2)

(1) From ``signoff sim signoff/channel.toml offset --corner ss_cold``, outside CI. (2) See Limitations.

The limits are the specification's, and the rows on ``vref``, the DAC and its ladder current, the trial, the trim
under mismatch, the recovery from an over-range frame and the switch overlap are the project's own. The
specification holds the typical gain and the supply current at tt only.
The benches are those of ``signoff/channel.toml``: each runs its deck in ``benches/`` at every corner, and the
mismatch rows run 30 or 10 samples with fixed seeds at tt.

Noise
^^^^^

The output noise is an estimate, because ngspice has no periodic noise analysis and its devices are silent in a
transient run. It is .noise of the channel in integration, with ``vp``, ``vr`` and ``h`` held at their sampled
levels, weighted by the double sampling 4 sin^2(pi f T) with T = 250 ms, plus the terms that .noise cannot give.

.. list-table:: Output noise terms (uV rms), extracted, bench ``noise``
   :header-rows: 1
   :widths: 55 15 15 15

   * - Term
     - tt
     - ss_cold
     - ff_hot
   * - OTA
     - 112
     - 100
     - 131
   * - follower
     - 67
     - 63
     - 74
   * - bias
     - 52
     - 51
     - 67
   * - ``vref`` buffer and the slice's mirror
     - 15
     - 15
     - 19
   * - trim DAC, comparator, switches and the switches' well junctions
     - under 0.3
     - under 0.4
     - under 0.2
   * - all devices in .noise
     - 142
     - 129
     - 166
   * - kT/C of the next stage's two samples on 2 pF
     - 64
     - 61
     - 69
   * - shot noise of the zero-bias diffusion on ``pd`` (S2)
     - 11
     - 2
     - 135
   * - shot noise of the zero-bias diffusion on ``vp`` (Sp), through Cp's relaxation
     - 5
     - 1
     - 56
   * - total
     - 156
     - 143
     - 231

The kT/C of Cp, Cr and Ch is frozen with the held nodes and cancels in the double sampling, except where a held
node relaxes within the frame, which the ``vp`` term counts. Photocurrent shot noise is excluded, as the
specification states.

.. image:: noise-density.png
   :alt: output noise density in integration and the double-sampling weight

Stability
^^^^^^^^^

Three loops close around the OTA output, in auto-zero, in reset and in integration. Each is broken at the OTA
output by double injection, with the loads of the next stage in place. Three more are the slice's ``vref``
buffer and, in the bias, the two amplifiers that set the halves of the ladder current. Each of these is broken by a
voltage source across a 480 Ohm tap resistor at its amplifier's feedback gate. The two ladder loops cross unity
between 54 and 243 kHz. Above about 500 kHz the large feedback gates load that source, so their curves are drawn
only up to there.

.. image:: loop-gain.png
   :alt: loop gain and phase of the six loops

Quad
----

The quad's figures come from ``signoff run signoff/quad.toml`` in the same run, on the same corners and netlists. A
figure over the four channels is the worst of the four. The bench ``quad`` runs the supply ramp, the start-up and
the trim of the four slices with ``quad_control`` in the loop. In its first frame all four slices integrate 2 pA,
and the gain is read from 1 to 4 ms after the reset. Slice 1 then ramps at least 0.5 V on 300 pA, slice 3 rails on
2 nA for the rest of the 250 ms frame (245.3 to 245.4 ms at the supply), and slices 0 and 2 sit in the dark. The
second frame reads the quiet slices 0 and 2 again and slice 3 after its rail. The offset row takes all four slices
in the first frame and slices 0 to 2 in the second, which follows slice 1's full-scale ramp. The quad's ``offset``
bench opens a window right after slice 3 has railed (20 nA from 311 us ramps Cf at 20 mV/us, so it reaches the
supply near 366 us, about 34 us before the window at 400 us), under 10 mismatch samples in which each slice has its
own draws. ``vref`` is read against each slice's own ``vss``, on which Cp, Cr and Ch hold their samples. The
crosstalk, swing and ``vref`` rows are the project's own.

.. list-table:: Figures of the quad
   :header-rows: 1
   :widths: 34 16 8 8 8 10 16

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
     - Bench
   * - Integration gain at 2 pA, lowest and highest of four (V/s)
     - 1.9 to 2.1 at tt, 1.69 to 2.39
     - 1.966, 1.966
     - 1.749, 1.749
     - 2.225, 2.225
     - extracted
     - ``quad``
   * - Input offset after the start-up trim, worst of four in the 2 pA frame after the trim and of slices 0 to 2
       in the frame after it (mV)
     - 0.5 (stretch 0.2)
     - 0.173
     - 0.160
     - 0.205
     - extracted
     - ``quad``
   * - Supply current during integration, divided by four (uA)
     - 40 at tt
     - 35.2
     -
     -
     - extracted
     - ``quad``
   * - Change of a quiet slice's offset from the first frame to the second (mV)
     - 0.05
     - 0.0005
     - 0.0008
     - 0.0002
     - extracted
     - ``quad``
   * - Change of a quiet slice's held pedestal against its ``vref`` (mV)
     - 0.05
     - 0.0001
     - 0.0001
     - 0.0003
     - extracted
     - ``quad``
   * - Swing of the ramping slice before the second frame (V)
     - at least 0.5
     - 0.60
     - 0.54
     - 0.68
     - extracted
     - ``quad``
   * - ``vref`` at the first trim decision, worst slice (mV)
     - 1
     - 0.0030
     - 0.0075
     - 0.0009
     - extracted
     - ``quad``
   * - ``vref`` movement during a trial, worst slice (mV)
     - 0.05
     - 0.021
     - 0.015
     - 0.032
     - extracted
     - ``quad``
   * - ``vref`` when Sp opens against 1 ms later, after a neighbour's rail, worst slice of 10 samples (mV)
     - 0.1
     - 0.0060
     -
     -
     - extracted
     - ``offset``
   * - Slice currents within 5 % after a 10 us supply ramp (us)
     - 100
     - 12.7
     - 18.0
     - 9.7
     - schematic
     - ``startup``
   * - Every ``vref`` within 1 mV after a 10 us supply ramp (us)
     - 200
     - 131
     - 152
     - 110
     - schematic
     - ``startup``
   * - Input offset in the second frame, the slice that sat at the supply for 245.3 to 245.4 ms of the first (mV)
     - -0.5 to 0.5
     - -0.023
     - 0.028
     - -0.153
     - extracted
     - ``quad``
   * - Final trim codes
     -
     - 15 each
     - 15 each
     - 15 each
     - extracted
     - ``quad``

The offset after auto-zero in the window after that 34 us rail lies from -0.24 to 0.36 mV for the quiet slices and
from -0.01 to 0.36 mV for slice 3 over the 10 samples. At the corners the four slices are identical, so the crosstalk
rows show the systematic part of a neighbour's kicks and the mismatch bench the random part of the held sample.

Model
-----

``model/channel.py`` follows one 250 ms frame by its equations. The ramp is I/C through the OTA's finite loop
gain at the noise gain 1 + (Cpd + Cin)/Cf and through the follower's gain at each level. The currents into
``pd``, ``h``, ``vr`` and ``vp``, and the share of the ramp that couples from the OTA output onto the held nodes,
add the drift. The residual offset is the auto-zero residual with the charge of Saux, Sr and Sp, quantised by the
0.2 mV trim step, plus the drift. The noise is the OTA's and the follower's densities under the double-sampling
weight, the kT/C of the next stage's two samples and the zero-bias junction terms on ``pd`` and ``vp``.

The command bench ``model`` (``model/bench.py``) takes every parameter from block simulations at the corner it
runs, on the extracted ``ota`` and ``switches`` with the schematic blocks: the OTA's open-loop gain over its output
range, the follower's gain over its input range, the leakage, capacitance and zero-bias conductance of each held
node, the switches' charge and the noise densities. C between the OTA output and ``pd`` is the charge that a
small signal on the OTA output pushes into ``pd`` on the extracted netlists, with the MIM device at the corner.
The bench then runs 10 ms of its own transistor frame at 2 pA and compares its slope with the model's.

.. list-table:: Model figures, bench ``model``
   :header-rows: 1
   :widths: 46 18 12 12 12

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - Model slope against the transistor frame (%)
     - -2 to 2
     - -0.060
     - -0.043
     - -0.072
   * - Gain at 2 pA over 250 ms (V/s)
     - 1.9 to 2.1 at tt, 1.69 to 2.39
     - 1.974
     - 1.756
     - 2.236
   * - Slope against 1/C (%)
     -
     - -0.77
     - -0.80
     - -0.74
   * - Output drift from leakage over 250 ms (uV)
     -
     - 0.28
     - 0.18
     - -0.83
   * - Input offset after trim, end of a dark frame (mV)
     -
     - -0.173
     - -0.150
     - -0.004
   * - Output noise with double sampling (uV rms)
     -
     - 157.2
     - 143.0
     - 242.9

The model's noise leaves out the bias and ``vref`` buffer terms of the noise bench (52 and 15 uV at tt), and its OTA
and follower terms (120 and 77 uV at tt) read above the noise bench's (112 and 67 uV), so its total lies from 0.2 %
below to 5 % above the transistor estimate. Its offset leaves out the comparator's offset and the kicks of ``vref``
during evaluation, and is not compared with the transistors. The planted fault ``follower_bulk_to_vss`` ties the
follower's bulk to ``vss``, which lowers the model's gain to 1.687 V/s at tt and 1.499 V/s at ss_cold in the fault
runs of ``signoff run signoff/channel.toml``, outside the rows ``model_gain_typical`` and ``model_gain``.

The records too long for the transistors come from the model at tt (``make records``, page ``doc/records.rst``).
From 0.2 to 2 pA the output stays within ±0.062 mV of a straight line over the full frame, and from 5 pA up the
ramp leaves its span (at 0.89 V, 181 ms into the frame at 5 pA). The input offset moves by +0.038 mV over a frame
at 2 pA, and 20,000 seeded frames give 158.7 uV rms against the model's 157.2 uV.


Trim logic
----------

``channel_control`` holds a two-stage synchroniser on ``frame``, the frame sequencer and the trim search, which
keeps one result for each of its ``CHANNELS`` slices and sets or clears each slice's bit from that slice's ``q`` at
the same strobe. The switch phases and the comparator strobe come from registers, so no decoding glitch reaches a
gate driver. The codes and ``trim_done`` are decoded from the search's registers and change only at a decision,
when Sp starts to track for the next trial. The testbench in ``tb/`` places the logic around a behavioural channel
for each slice, one or four, whose comparator
decides, at the rise of ``cmp_clk``, on the sign of a set input offset plus the pedestal that Cp held when
``track`` fell. It trims 105 offsets at each of the slowest and the fastest allowed clock (0.95 and 1.05 MHz): the
middle and both edges of every code's step, offsets beyond the DAC's span, which give codes 0 and 31, and trims
after a reset in a priming pass, in a trial and with the clock stopped. Every cycle's output levels are matched
against the phase table with their lengths, the park levels are checked while ``rst_n`` is low and 1 ns after it
falls, frame requests during the settling, the priming passes and a trial are ignored, a request in the last strobe
is served once the trim is done, and eight frames follow the trim with the clock stopped low and high during
integration. S1 and S3 both follow ``rst``, so the logic keeps them apart as long as ``rst`` is known and moves
only on a rising clock edge, which the testbench checks. Their break-before-make is in the drivers of ``switches``
(row ``switch_overlap``). With four slices, slice k takes the list of offsets rotated by k times a quarter of its
length, so the four searches of a trim always meet different offsets, and each slice's trial and final codes are
checked on their own. The reset test counts output bits that are unknown at any clock edge from the first fall of
``rst_n``, which comes before the first clock edge.

``channel_control`` and ``quad_control`` are placed and routed by the stock OpenROAD flow on sky130hd
(``flow/run.sh``, with the top's name as its argument), from the
SystemVerilog through Yosys's slang front end. The routed design is extracted again and timed at ss_100C_1v60 with
maximum RC and at ff_n40C_1v95 with minimum RC, with a derate of 5 % on cells and nets and the clock at 952 ns,
the fastest period allowed. ``q`` arrives half a cycle after the clock edge, every output settles within a fifth
of the cycle into an estimated 50 fF, and ``frame`` and ``rst_n`` are bounded to 10 ns without a hold check.

.. list-table::
   :header-rows: 1
   :widths: 44 12 14 30

   * - Figure
     - Limit
     - Value
     - Run
   * - Failed checks of the logic bench, 210 trims and 18 frames, one and four slices
     - 0
     - 0, 0
     - ``sh tb/run.sh`` and ``sh tb/run.sh 4`` (bench ``logic``)
   * - Output bits unknown after reset, one and four slices
     - 0
     - 0, 0
     - ``sh tb/run.sh`` and ``sh tb/run.sh 4`` (bench ``logic``)
   * - Trial evaluation at 1.05 MHz (us)
     - at least 22
     - 22.86
     - 24 cycles, checked by the logic bench
   * - Worst setup slack, both corners, ``channel_control`` and ``quad_control`` (ns)
     - at least 0
     - 8.426, 8.491
     - ``sh flow/run.sh`` and ``sh flow/run.sh quad_control`` (bench ``flow``)
   * - Worst hold slack, both corners (ns)
     - at least 0
     - 0.158, 0.149
     - the same
   * - Detailed-route violations
     - 0
     - 0, 0
     - the same
   * - Cells, cell area and die area, ``channel_control``
     -
     - 203 cells, 2,500 um2 in a 5,797 um2 die
     - ``sh flow/run.sh``
   * - Cells, cell area and die area, ``quad_control``
     -
     - 287 cells, 3,381 um2 in a 7,176 um2 die
     - ``sh flow/run.sh quad_control``

The worst setup slack is that of the 10 ns bound on ``rst_n``. The clocked paths have about 187 ns of slack at
the slow corner, as ``build/flow/timing.log`` of the same run reports. The planted fault ``short_evaluate``
shortens a trial's evaluate phase to 23 cycles (21.9 us at 1.05 MHz), and the logic bench counts 1581 failures on
it. The planted fault ``shared_decision`` makes every slice's search read slice 0's decision, and the four-slice
bench counts 2902 failures on it.

.. image:: flow-layout.png
   :alt: the routed trim logic


Layout
------

``layout/core.py`` draws ``ota`` and ``switches`` as two cells, and a top cell ``core`` places the switches above
the OTA and joins their shared nets. In ``ota`` the main pair, the nulling pair, the folding cascodes and the mirror
load are interdigitated in common centroid with dummies at the row ends, the main pair has its own guard ring, and
the ten Cc units sit below the rows. In ``switches`` S1, S2 and S3 share one isolated p-well in deep n-well, Sp has
its own, the T-switches of Saux and Sr sit in the row of gate drivers, and Cf sits at the corner nearest the ``pd``
wiring with its bottom plate on the OTA output. ``signoff run signoff/core.toml`` finds no DRC error in Magic or
KLayout and an LVS match for ``ota``, ``switches`` and the top cell ``core``. ``ota`` covers 32,530 um2,
``switches`` 22,106 um2 and ``core`` 78,533 um2. The wells' junctions, which the extraction leaves out, and the
estimates of the top-level wiring are placed beside the core instance in the slice.

.. image:: core-layout.png
   :alt: the drawn core, switches above the OTA

Limitations
-----------

The break-before-make drivers of S1 and S3 cannot switch while the supply ramps below about 0.6 V, and ``g1``
and ``g3`` then both follow about half the supply, above the level of ``vref`` + 0.2 V at which the project's own
row counts a switch as conducting while ``vref`` is still at ground. The row ``switch_overlap`` reads 998, 1145
and 980 ns at tt, ss_cold and ff_hot, all within the supply ramp, and stands in ``signoff/pending``. Once the
supply is up, S1 and S3 do not conduct together anywhere in the channel bench.

A frame whose photocurrent drives the integrator to the supply gives no reading. The frame after it meets the offset
row: after 249.4 to 249.5 ms of a 250 ms frame at the supply the next frame reads -0.023, 0.028 and -0.152 mV at tt,
ss_cold and ff_hot (bench ``overrange``), and in the quad the railing slice reads -0.023, 0.028 and -0.153 mV after
245.3 to 245.4 ms at the supply while its neighbours' offsets move by under 0.001 mV (bench ``quad``).

The output noise is an estimate from .noise with the sampled nodes held, plus the kT/C and junction terms, because
ngspice has no periodic noise analysis. The bias, the ``vref`` buffer, the DAC, the comparator and the follower are
simulated from their schematics with estimated wire loads, and only the OTA and the switches are drawn. In the quad
the rails between the slices are estimates of 0.5 Ohm a slice pitch, and the substrate that the slices share is not
modelled. Only cathode contacts are served: a detector contact that gives current of the other sign needs a slice
with the opposite polarity, which is not built.

At the six crossings of process, supply, temperature and passives that ``make crossings`` runs outside CI
(``doc/crossings.rst``), every row holds except the switch overlap during the supply ramp, the two rows that the
specification states at tt only, the typical gain (1.75 to 2.23 V/s at the slow and fast crossings) and the supply
current (46.8 uA at ff, 1.62 V, 70 C, and 40.1 uA at tt, 1.62 V, 70 C). After 249.2 to 249.6 ms at the supply the
next frame reads -0.160 to +0.244 mV over the six crossings.
