# FESCUE-LUMEN

FESCUE-LUMEN is an auto-zeroed charge-integrating readout channel on SKY130 for one junction of a buried
quad-junction photodetector in a fluorescence lab-on-chip. The photocurrent is integrated on a 1 pF cap_mim_m3_1
feedback capacitor, so 2 pA gives 2 V/s and a 250 ms frame ramps 0.5 V. An auxiliary nulling input auto-zeroes the
OTA at the start of every frame, a T-switch whose middle node is held at `vref` keeps the reset switch's leakage
off the input, and a 5-bit pedestal DAC, set at start-up by a successive search on a StrongARM comparator's
decisions with the transistors in the loop, cancels what auto-zero leaves. The pedestal `vp` and the aux pair's
reference `vr` are sampled onto capacitors before the reset and held through the frame, so the noise of the
reference and of the ladder is frozen and the double sampling removes it. A buffer drives `vref`, so the charge
that the switches push into it does not move it while `vp` is held. Saux, which samples the OTA output onto `h`,
and its copy Sr are T-switches too, so an integrator left at the supply for a whole frame does not pull `h`. The
OTA and the switches, with their capacitors, are drawn, and every channel bench simulates them from their extracted
netlists.

The quad serves the four junctions of one detector: four slices, each a channel less the shared bias, on one
`bias`. The bias makes `vref_raw` once and hands each slice its own 1 uA `ib` and its ladder current `idac` as
currents, and each slice buffers `vref_raw` into a `vref` of its own. One sequencer drives the four slices' phases,
and the four trim searches step together, each on its own comparator.

```
             +----------------- Cf 1 pF ------------------+
             +---- S2 ----+---- S1 ----+                   |
             |            S3 to vref   |                   |
 pd >--------+------------------(-)    |                   |
 (2 pF)     tap -- Sp -- vp --------(+) OTA +-- out (Cc 10 pF) -+--> follower --> out
 trim_dac (5 bit)      (Cp 4 pF)            |
             out -- Saux -- h (Ch 6 pF) ---(-aux)
            vref -- Sr --- vr (Cr 6 pF) ---(+aux)  +--> comparator (out against h) --> q --> trim logic
 bias: beta multiplier with start-up, vref_raw with its filter, ib and idac for each slice
 vref_buffer (in the slice): vref_raw onto vref, the slice's currents mirrored from ib
```

| Cell | Function |
|---|---|
| `ota` | folded cascode, pfet_01v8_lvt main pair, source-degenerated auxiliary nulling pair, Cc (10 pF) |
| `switches` | T-switch S1, S2 and S3 in an isolated p-well tied to the middle node; Saux and Sr on `az`, each two transmission gates in series whose middle node a pfet holds at `vref` while `az` is low; Sp on `track` in an isolated p-well tied to `tap`; Cf, Ch (6 pF), Cr (6 pF) and Cp (4 pF); gate drivers, with break-before-make for S1 and S3 |
| `core` | `ota` and `switches` with the wires between them and the junctions of the switches' wells |
| `follower` | nfet_01v8_lvt source follower in an isolated p-well, bulk tied to source |
| `bias` | self-biased beta multiplier with start-up, `vref_raw` with its filter, four 1 uA `ib` sinks from a strong-inversion diode, and four ladder currents `idac` from the beta multiplier's resistor drop and a PNP's base-emitter voltage over generic poly |
| `vref_buffer` | the slice's unity-gain `vref` buffer, its mirror from `ib` to the OTA, the follower and the buffer, and a replica for the buffer's cascode gate |
| `trim_dac` | 64-segment poly ladder centred on `vref`, tree multiplexer on the odd taps, centre tap while `az` is high |
| `comparator` | StrongARM latch with an SR latch |
| `slice` | `vref_buffer`, `core`, `trim_dac`, `comparator` and `follower`: a channel less the shared bias |
| `channel` | one `bias` and one `slice`, the analog top level of one channel |
| `quad` | one `bias` and four `slice` cells, with estimates of the rails and reference wires between them |
| `rtl/channel_control` | frame sequencer and a trim search for each of `CHANNELS` slices, SystemVerilog; `quad_control` is its four-slice top |
| `layout/core.py` | gdstk script that draws `ota`, `switches` and the top cell `core` into `build/layout` |
| `model/channel.py` | the channel over one frame as its equations, with parameters from block simulations |
| `tb/` | self-checking testbench of `channel_control` around one or four behavioural channels, and the reset test |
| `flow/` | the stock OpenROAD flow for `channel_control` and `quad_control` on sky130hd, timed at its slow and fast corners |

The datasheet, `doc/datasheet.rst`, gives the pins, the operation and timing, and every figure with its corner and
its source (model, schematic or extracted).

Each frame opens with a 10 us window of 3 empty, 4 auto-zero, 1 gap and 2 reset cycles of the 1 MHz clock. The empty
phase has three cycles so that an OTA output left at the supply by an over-range frame is back at its level before
auto-zero starts. `track` is high until the reset starts, so Sp takes the code's tap onto Cp during the gap and
holds it from the reset to the next frame. Each step of the trim search has the same empty and auto-zero cycles, a
one-cycle gap with `pd` held at `vref`, and 24 cycles of open-loop evaluation, so a trial holds `vp` with the same
charge as a frame.

## Layout

`ota` and `switches` are drawn by `layout/core.py` as two cells, and a top cell `core` places the switches above the
OTA and joins their shared nets. In `ota` the main pair, the nulling pair, the folding cascodes and the mirror load
are interdigitated in common centroid with dummies at the row ends, the main pair has its own guard ring, and the
ten Cc units sit below the rows. The sinks keep 19 fingers each and are drawn in two rows about a middle finger, so
their centroids agree in x and differ by 1/19 of the row pitch in y. In `switches` S1, S2 and S3 share one isolated
p-well in deep n-well, Sp has its own, the T-switches of Saux and Sr sit in the row of gate drivers, and Cf sits at
the corner nearest the `pd` wiring with its bottom plate on `out`. The junctions of the two wells, which Magic's
extraction leaves out, and the wire estimates of the core's top-level wiring sit beside the core instance in
`cells/slice.spice` (and in the model's held-node deck), so `cells/core.spice` holds only what is drawn.

`signoff run signoff/core.toml` (SIGNOFF PASS on this tree) checks the top cell `core` as well as its two blocks.
It finds no DRC error in Magic or KLayout and an LVS match for all three (76 devices in `ota`, 63 in `switches`,
139 in `core`, whose 12 ports match). The benches still join the extracted `ota` and `switches` through the
schematic of `core`, not through the extracted top cell. The locked leakage row runs on the extracted
`switches` and gives 0.045 fA at tt, 0.0087 fA at ss_cold and 4.19 fA at ff_hot against 50 fA. The planted fault
`switch_well_no_deep_nwell` draws the T-switch's p-well without its deep n-well and is caught by LVS and by the
leakage row. `ota` covers 32,530 um2 and `switches` 22,106 um2. The picture `doc/core-layout.png` is made by
`layout/picture.py`.

![core layout](doc/core-layout.png)

## Results

Every figure below is from `signoff run signoff/channel.toml` in `.ci/run` on a clean clone of this tree, at tt (1.8
V, 27 C), ss_cold (1.62 V, 0 C, passives high) and ff_hot (1.98 V, 70 C, passives low). `ota` and `switches` are
simulated from their extracted netlists (Magic, capacitance only), and `bias`, `vref_buffer`, `trim_dac`,
`comparator` and `follower` from their schematics with estimated wire loads. The netlist column says which of the
two a bench holds: "extracted" where it contains the drawn core, "schematic" where it holds only schematic cells.
signoff prints "on the schematic" for every row of this configuration, because not every cell is drawn. Mismatch
rows ran 30 samples (auto-zero offset, held `vref`) and 10 samples (trim) at tt.

| Figure | Limit | tt | ss_cold | ff_hot | Netlist | Status |
|---|---|---|---|---|---|---|
| Integration gain at 2 pA (V/s) | 1.9 to 2.1 at tt, 1.69 to 2.39 | 1.970 | 1.752 | 2.228 | extracted | met |
| Slope against 1/C of Cf as drawn (%) | -5 to 5 | -1.01 | -1.08 | -1.13 | extracted | met |
| Offset after trim, in a 2 pA frame after a 0.5 V frame (mV) | -0.5 to 0.5 | -0.168 | -0.156 | -0.191 | extracted | met (stretch 0.2 met) |
| Offset after trim, in the dark frame that follows it, 10 mismatch samples (mV) | -0.5 to 0.5 | -0.20 worst | | | extracted | met |
| Offset after auto-zero, 3 sigma of 30 samples (mV) | 3 | 0.46 | | | extracted | met |
| `vref` when Sp opens against 1 ms later, worst of 30 samples (mV) | 0.1 | 0.0053 | | | extracted | met |
| `vref` movement during a trial, worst of five (mV) | 0.05 | 0.012 | 0.013 | 0.018 | extracted | met |
| Reset-switch leakage (fA) | 50 | 0.045 | 0.0087 | 4.19 | extracted | met |
| Output noise with double sampling (uV rms) | 300 | 156 | 143 | 231 | extracted | met |
| Phase margin, auto-zero (deg) | 60 | 89.9 | 87.4 | 89.8 | extracted | met |
| Phase margin, reset (deg) | 60 | 84.5 | 82.6 | 84.3 | extracted | met |
| Phase margin, integrate (deg) | 60 | 87.9 | 88.1 | 87.6 | extracted | met |
| Phase margin, `vref` buffer (deg) | 60 | 68.4 | 68.3 | 68.8 | schematic | met |
| `vref` output impedance, 1 Hz to 1 MHz (kOhm) | 3 | 1.97 | 2.32 | 1.72 | schematic | met |
| Output span (V) | 0.5 | 0.87 | 0.71 | 1.02 | extracted | met |
| Supply current (uA) | 40 at tt | 38.6 | | | extracted | met |
| Bias start-up after a 10 us ramp (us) | 100 | 12.7 | 18.4 | 10.2 | schematic | met |
| `vref` within 1 mV after a 10 us ramp (us) | 200 | 131 | 153 | 111 | schematic | met |
| DAC span, code 0 to 31 (mV) | 5.89 to 6.51 | 6.21 | 6.02 | 6.41 | schematic | met |
| DAC ladder top and bottom against `vref` (mV) | 3.04 to 3.36 | 3.20, -3.21 | 3.08, -3.14 | 3.32, -3.29 | schematic | met |
| Time with S1 and S3 both conducting, whole run (ns) | 0 | 998 | 1145 | 980 | extracted | missed, in `signoff/pending` |
| The same from the release of `rst_n` after the supply ramp (ns) | 0 | 0 | 0 | 0 | extracted | met |
| Input offset in the first frame after 249.4 to 249.5 ms of a 250 ms frame at the supply (mV) | -0.5 to 0.5 | -0.023 | 0.028 | -0.152 | extracted | met |
| Input offset in the second frame after it (mV) | -0.5 to 0.5 | -0.164 | -0.151 | -0.200 | extracted | met |
| Phase margin of the ladder current's two loops, worse of the two (deg) | 60 | 83.3 | 83.5 | 82.4 | schematic | met |
| Smaller share of the ladder current in either loop after a supply ramp | 0.25 | 0.397 | 0.437 | 0.337 | schematic | met |
| Trim code | | 15 | 15 | 15 | extracted | |
| Model slope against the model bench's own transistor frame (%) | -2 to 2 | -0.060 | -0.043 | -0.072 | extracted | met |
| Model gain at 2 pA over the full frame (V/s) | 1.9 to 2.1 at tt, 1.69 to 2.39 | 1.974 | 1.756 | 2.236 | model | met |

The overlap falls entirely in the supply ramp below about 0.6 V, where the break-before-make chain cannot switch
and `g1` and `g3` both follow half the supply, above the row's level of `vref` + 0.2 V while `vref` is still at
ground. Three sizing and capacitor attempts left it in place (note "Switch overlap during the supply ramp").

The bench `overrange` holds the integrator at the supply for 249.4 to 249.5 ms of a 250 ms frame on 2 nA. The
clamps of the Saux and Sr T-switches hold their middle nodes at `vref`, so `h` ends the rail within 0.9 mV of `vref`,
and the three empty cycles bring the OTA output back from the supply before auto-zero starts, so the next frame
meets the offset row (note "Recovery from an over-range frame").

The row `leakage_gmin` reads 0 % at tt, 5.2 % at ss_cold and 0.02 % at ff_hot against 10 %. Before the leakage
bench was solved with KLU, its operating points at gmin 1e-16 S did not converge on the extracted `switches` and
the row read 8.8e8 % at tt (note "Leakage bench at gmin 1e-16 S on the extracted switches").

The noise figure is .noise in integration with `vp`, `vr` and `h` held at their sampled levels, plus the terms
that .noise cannot give, each printed by the noise bench:

| Term (uV rms at the output) | tt | ss_cold | ff_hot |
|---|---|---|---|
| OTA | 112 | 100 | 131 |
| follower | 67 | 63 | 74 |
| bias | 52 | 51 | 67 |
| `vref` buffer and the slice's mirror | 15 | 15 | 19 |
| trim DAC, comparator, switches and the switches' well junctions | under 0.3 | under 0.4 | under 0.2 |
| all devices in .noise | 142 | 129 | 166 |
| kT/C of the next stage's two samples on 2 pF | 64 | 61 | 69 |
| shot noise of the zero-bias diffusion on `pd` (S2) | 11 | 2 | 135 |
| shot noise of the zero-bias diffusion on `vp` (Sp), through Cp's relaxation | 5 | 1 | 56 |
| total | 156 | 143 | 231 |

The bias term grew from 33 uV at tt when the slices' currents moved from copies of `pgate` to sinks that copy a
strong-inversion diode, whose own flicker noise gives 34 uV (note "Reference sinks of the shared bias").

The same 30 auto-zero samples at ss_cold (`signoff sim signoff/channel.toml offset --corner ss_cold`, outside CI)
gave 0.77 mV at 3 sigma with the three empty cycles (0.78 mV with two), down from 1.87 mV before Saux and Sr were
widened (note "Auto-zero switch resistance at low supply"). The offset bench takes its phases from bench sources
through the logic's output resistance since the quad was added, which took a sample from 2 minutes to 10 s (note
"Offset bench phases").

### Quad

`signoff run signoff/quad.toml` holds the quad to the specification's rows for each of its channels, the worst of
the four, on the same corners and netlists. Its bench `quad` runs the supply ramp, the start-up and the trim of the
four slices with `quad_control` in the loop, then a first frame in which all four integrate 2 pA for the gain, after
which slice 1 ramps at least 0.5 V on 300 pA, slice 3 rails on 2 nA for the rest of the 250 ms frame (245.3 to
245.4 ms at the supply) and slices 0 and 2 sit in the dark, and a second frame in which the quiet slices 0 and 2 are
read again.
The offset row takes all four slices in the first frame and slices 0 to 2 in the second, which follows slice 1's
full-scale ramp, and slice 3's own row reads it in the second frame. The quad's own `offset` bench opens a window
right after slice 3 has railed (20 nA from 311 us ramps Cf at 20 mV/us, so it reaches the supply near 366 us, about
34 us before the window at 400 us), under 10 mismatch samples in which every slice has its own draws. `vref` is read
against each slice's own `vss`, which holds Cp, Cr and Ch (note "Held sample against the slice's own ground"). The
quad benches run with the KLU solver, which took the quad bench from 16.3 to 9.4 minutes at tt with the same figures
when its first frame was 6 ms long.

| Figure | Limit | tt | ss_cold | ff_hot | Netlist | Status |
|---|---|---|---|---|---|---|
| Integration gain at 2 pA, lowest and highest of four (V/s) | 1.9 to 2.1 at tt, 1.69 to 2.39 | 1.966, 1.966 | 1.749, 1.749 | 2.225, 2.225 | extracted | met |
| Offset after trim, worst of four in the 2 pA frame after the trim and of slices 0 to 2 in the frame after it (mV) | 0.5 | 0.173 | 0.160 | 0.205 | extracted | met (stretch 0.2 missed at ff_hot) |
| Supply current during integration, divided by four (uA) | 40 at tt | 35.2 | | | extracted | met |
| Change of a quiet slice's offset from the first frame to the second (mV) | 0.05 | 0.0005 | 0.0008 | 0.0002 | extracted | met |
| Change of a quiet slice's held pedestal against its `vref` (mV) | 0.05 | 0.0001 | 0.0001 | 0.0003 | extracted | met |
| Swing of the ramping slice before the second frame (V) | at least 0.5 | 0.60 | 0.54 | 0.68 | extracted | met |
| `vref` at the first trim decision, worst slice (mV) | 1 | 0.0030 | 0.0075 | 0.0009 | extracted | met |
| `vref` movement during a trial, worst slice (mV) | 0.05 | 0.021 | 0.015 | 0.032 | extracted | met |
| `vref` when Sp opens against 1 ms later after a rail, worst slice of 10 samples (mV) | 0.1 | 0.0060 | | | extracted | met |
| Slice currents within 5 % after a 10 us ramp (us) | 100 | 12.7 | 18.0 | 9.7 | schematic | met |
| Every `vref` within 1 mV after a 10 us ramp (us) | 200 | 131 | 152 | 110 | schematic | met |
| Smaller share of the ladder current in either loop | 0.25 | 0.397 | 0.437 | 0.337 | schematic | met |
| Offset in the first frame after 245.3 to 245.4 ms at the supply, railing slice (mV) | -0.5 to 0.5 | -0.023 | 0.028 | -0.153 | extracted | met |
| Trim codes | | 15 each | 15 each | 15 each | extracted | |

The offset after auto-zero in the window after that 34 us rail lies from -0.24 to 0.36 mV for the quiet slices and
from -0.01 to 0.36 mV for slice 3 over the 10 samples. The logic bench and the reset test at four channels count 0
failures and 0 unknown outputs, and `quad_control` routes with the slacks given under Trim logic. The slices are
identical at the corners, so the crosstalk rows show only the systematic part of a neighbour's kicks, and the
mismatch bench the random part of the held sample. The rails between the slices are estimates (0.5 Ohm a slice
pitch), and the substrate is not modelled.

### Crossings

`make crossings` runs each block's shortest bench and the channel bench at six crossings of process, supply,
temperature and passives, outside CI, and writes every figure to `doc/crossings.rst` (17.5 minutes on 8 cores in its
last run, which shared the machine with `make plots` and `make records`). On the drawn core every row holds at every
crossing, except the switch overlap during the supply ramp (852 to 1410 ns), as at the corners, and the two rows
that the specification states at the typical corner only: the typical gain (1.75 to 2.23 V/s at the ss and ff
crossings, 1.968 and 1.970 V/s at the two tt crossings) and the supply current (up to 46.8 uA at ff, 1.62 V, 70 C,
and 40.1 and 37.9 uA at the tt crossings of 1.62 V, 70 C and 1.98 V, 0 C). After 249.2 to 249.6 ms at the supply the
next frame reads -0.160 to +0.244 mV over the six crossings, and the frame after it -0.177 to -0.144 mV. Three cases
failed on the way and were mended: the first frame after the rail at ss, 1.98 V, 0 C (-1.15 mV while the window had
two empty cycles, mended by a third, note "Recovery from an over-range frame"), the auto-zero phase margin at ss,
1.62 V, 0 C with low passives (58.8 degrees, mended by wider Saux and Sr, now 83.6) and the leakage bench's gmin
check at ss, 1.98 V, 0 C (mended by the KLU solver).

### Model

`model/channel.py` follows one 250 ms frame by its equations: the ramp I/C through the OTA's finite loop gain at
the noise gain 1 + (Cpd + Cin)/Cf and through the follower's gain at each level, the drift from the currents into
`pd`, `h`, `vr` and `vp` and from the share of the ramp that couples onto the held nodes, the residual offset, and
the noise terms under the double-sampling weight. The command bench `model` (`model/bench.py`) simulates the
extracted `ota` and `switches` with the schematic blocks at the corner it runs, for the OTA's and the follower's
gain over their range, the leakage, capacitance and zero-bias conductance of each held node, the switches' charge
and the noise densities, among them C between the OTA output and `pd` on the extracted netlists. It runs the model
and 10 ms of its own transistor frame at 2 pA, and prints the slope difference with the model's figures:

| Model figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| slope against 1/C (%) | -0.77 | -0.80 | -0.74 |
| output drift from leakage over 250 ms (uV) | 0.28 | 0.18 | -0.83 |
| input offset after trim, end of a dark frame (mV) | -0.173 | -0.150 | -0.004 |
| output noise (uV rms) | 157.2 | 143.0 | 242.9 |

The model's noise leaves out the noise bench's bias and `vref` buffer terms. The planted fault
`follower_bulk_to_vss` ties the follower's bulk to `vss`, which lowers the model's gain to 1.687 V/s at tt and 1.499
V/s at ss_cold in the fault runs of `signoff run signoff/channel.toml`, outside the rows `model_gain_typical` and
`model_gain`. `make records` writes the model's full-frame records at tt into `doc/records.rst`: the output stays
within 0.062 mV of a straight line from 0.2 to 2 pA and leaves its span from 5 pA up, and 20,000 seeded frames give
158.7 uV rms against the model's 157.2 uV.

### Trim logic

`tb/run.sh` compiles `rtl/` and `tb/` in Icarus and runs the testbench and the reset test (bench `logic`), with
one channel (`sh tb/run.sh`) or four (`sh tb/run.sh 4`, in `signoff/quad.toml`). The testbench places
`channel_control` around behavioural channels whose comparators decide on the sign of a set
offset plus the pedestal held on Cp, trims 105 offsets at each of the slowest and fastest allowed clock (every
code's middle and both edges, offsets beyond the span, and trims after a reset in a priming pass, in a trial and
with the clock stopped), matches every cycle's outputs against the phase table, checks the park levels while
`rst_n` is low, ignores frame requests during the trim and serves one in its last strobe, and runs eight frames
with the clock stopped during integration. S1 and S3 both follow `rst`, so the logic can only keep them apart by
holding `rst` known and moving it on a clock edge, which the testbench checks. The break-before-make itself is in
the drivers of `switches`. The reset test counts output bits that are unknown at any clock edge from the first
fall of `rst_n`. With four channels slice k takes the list of offsets rotated by k times a quarter of its
length, so the four searches of one trim always meet different offsets, and every slice's trial and final codes are
checked on their own. At both counts the testbench counts 0 failures in 210 trims and 18 frames, and the reset
test finds 0 unknown output bits. The planted fault `short_evaluate`, a trial's evaluate phase one cycle short,
gives 1581 failures, and `shared_decision`, every slice's search reading slice 0's decision, gives 2902 at four
channels.

`flow/run.sh` takes `channel_control` through the stock OpenROAD flow on sky130hd into `build/flow` (bench `flow`,
155 s in the clean-clone run). The routed design is extracted again and timed at ss_100C_1v60 with maximum RC and at
ff_n40C_1v95 with minimum RC, with a 5 % derate and the clock at 952 ns. The worst setup slack is 8.426 ns (the 10
ns bound on `rst_n`), the worst hold slack 0.158 ns at the fast corner, and the detailed router leaves no violation.
The block has 203 cells, 2,500 um2 of them, in a 5,797 um2 die. `sh flow/run.sh quad_control` takes the four-slice
top into `build/flow_quad` the same way (140 s in the same run): 8.491 ns of setup slack, 0.149 ns of hold slack, no
route violation, and 287 cells, 3,381 um2 of them, in a 7,176 um2 die.

Every row that is missed stands in `signoff/pending` with its figures and reasons. The datasheet,
`doc/datasheet.rst`, holds the pins, the operation, every figure with its source, and the plots.

## Commands

    make sim        # the whole channel at tt, with the trim logic in ngspice through d_cosim
    make layout     # the drawn core into build/layout
    make crossings  # the crossings, outside CI, into doc/crossings.rst
    make logic      # the trim logic's testbench and reset test in Icarus, with one and with four channels
    make flow       # channel_control and quad_control through the stock OpenROAD flow into build/flow and build/flow_quad
    make records    # the model's records at tt, outside CI, into doc/records.rst
    make plots      # the datasheet's plots, from the benches at tt and the two layouts, into doc/
    make test       # tests, then signoff run on every configuration in signoff/, the quad beside the others, then signoff/pending

`signoff sim signoff/quad.toml quad --corner tt` runs the quad bench alone (12.5 minutes at tt with two other runs beside it
on this machine).

Each installs what it needs that is missing from the machine. The continuous-integration entry is `.ci/run`. Its
run on a clean clone of this tree with an empty HOME took 27 minutes 26 s of wall time and 182 minutes of CPU time
on 8 cores, and ended with SIGNOFF OPEN for `channel` (only the row in `signoff/pending` missed) and SIGNOFF PASS
for `core` and `quad`. The three quad bench runs are the longest, about 18 minutes each in that run, so the other
configurations run beside the quad at a lower priority. The run before it, on the same tree less the mended patch of
the planted fault `short_evaluate`, took 32 minutes 28 s and 215 minutes of CPU time on the same machine, and the
same bench has taken up to 40 % longer at one time of the day than at another, so the margin to 30 minutes and to
200 minutes of CPU time is small.

`signoff` is the project's sign-off tool and the project needs it. It runs the benches at the three corners and
under mismatch and holds each figure to the specification's limits. Only a last line of SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which `make test` prints.
