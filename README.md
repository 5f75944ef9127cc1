# FESCUE-LUMEN

FESCUE-LUMEN is an auto-zeroed charge-integrating readout channel on SKY130 for one junction of a buried
quad-junction photodetector in a fluorescence lab-on-chip. The photocurrent is integrated on a 1 pF cap_mim_m3_1
feedback capacitor, so 2 pA gives 2 V/s and a 250 ms frame ramps 0.5 V. An auxiliary nulling input auto-zeroes the
OTA at the start of every frame, a T-switch whose middle node is held at `vref` keeps the reset switch's leakage
off the input, and a 5-bit pedestal DAC, set at start-up by a successive search on a StrongARM comparator's
decisions with the transistors in the loop, cancels what auto-zero leaves. The pedestal `vp` and the aux pair's
reference `vr` are sampled onto capacitors before the reset and held through the frame, so the noise of the
reference and of the ladder is frozen and the double sampling removes it. A buffer drives `vref`, so the charge
that the switches push into it does not move it while `vp` is held.

```
             +----------------- Cf 1 pF ------------------+
             +---- S2 ----+---- S1 ----+                   |
             |            S3 to vref   |                   |
 pd >--------+------------------(-)    |                   |
 (2 pF)     tap -- Sp -- vp --------(+) OTA +-- out (Cc 10 pF) -+--> follower --> out
 trim_dac (5 bit)      (Cp 4 pF)            |
             out -- Saux -- h (Ch 6 pF) ---(-aux)
            vref -- Sr --- vr (Cr 6 pF) ---(+aux)  +--> comparator (out against h) --> q --> trim logic
 bias: beta multiplier with start-up, vref with its filter and buffer, 1 uA references
```

| Cell | Function |
|---|---|
| `ota` | folded cascode, pfet_01v8_lvt main pair, source-degenerated auxiliary nulling pair, Cc (10 pF) |
| `switches` | T-switch S1, S2 and S3 in an isolated p-well tied to the middle node; Saux and Sr on `az`; Sp on `track` in an isolated p-well tied to `tap`; Cf, Ch (6 pF), Cr (6 pF) and Cp (4 pF); gate drivers, with break-before-make for S1 and S3 |
| `core` | `ota` and `switches` with the wires between them |
| `follower` | nfet_01v8_lvt source follower in an isolated p-well, bulk tied to source |
| `bias` | self-biased beta multiplier with start-up, `vref` with its filter and a unity-gain buffer, 1 uA references |
| `trim_dac` | 64-segment poly ladder centred on `vref`, tree multiplexer on the odd taps, centre tap while `az` is high |
| `comparator` | StrongARM latch with an SR latch |
| `channel` | the analog top level |
| `rtl/channel_control` | frame sequencer and trim search, SystemVerilog |

Each frame opens with a 10 us window of 2 empty, 4 auto-zero, 1 gap and 3 reset cycles of the 1 MHz clock. `track`
is high until the reset starts, so Sp takes the code's tap onto Cp during the gap and holds it from the reset to
the next frame. Each step of the trim search has the same empty and auto-zero cycles, a one-cycle gap with `pd`
held at `vref`, and 24 cycles of open-loop evaluation, so a trial holds `vp` with the same charge as a frame.

## Results

Every figure below is from `signoff run signoff/channel.toml` on the schematic netlists of these sources: kit
devices with junction areas and estimated wire loads, at tt (1.8 V, 27 C), ss_cold (1.62 V, 0 C, passives high)
and ff_hot (1.98 V, 70 C, passives low). Mismatch rows ran 30 samples (auto-zero offset, held `vref`) and 10
samples (trim) at tt. These runs predate the drawn `switches` cell, and the model is not built.

| Figure | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Integration gain at 2 pA (V/s) | 1.9 to 2.1 at tt, 1.69 to 2.39 | 1.982 | 1.761 | 2.243 | met |
| Slope against 1/C of Cf (%) | -5 to 5 | -1.02 | -1.09 | -1.12 | met |
| Offset after trim (mV) | -0.5 to 0.5 | -0.145 | -0.077 | -0.192 | met (stretch 0.2 met) |
| Offset after trim, 10 mismatch samples (mV) | -0.5 to 0.5 | -0.20 worst | | | met |
| Offset after auto-zero, 3 sigma of 30 samples (mV) | 3 | 0.51 | | | met |
| `vref` when Sp opens against 1 ms later, worst of 30 samples (mV) | 0.1 | 0.006 | | | met |
| `vref` movement during a trial, worst of five (mV) | 0.05 | 0.014 | 0.027 | 0.023 | met |
| Reset-switch leakage (fA) | 50 | 0.035 | 0.000 | 3.15 | met |
| Output noise with double sampling (uV rms) | 300 | 148 | 135 | 225 | met |
| Phase margin, auto-zero (deg) | 60 | 89.2 | 73.0 | 89.4 | met |
| Phase margin, reset (deg) | 60 | 85.0 | 84.2 | 84.7 | met |
| Phase margin, integrate (deg) | 60 | 87.8 | 88.1 | 87.5 | met |
| Phase margin, `vref` buffer (deg) | 60 | 67.7 | 67.3 | 68.3 | met |
| `vref` output impedance, 1 Hz to 1 MHz (kOhm) | 3 | 1.91 | 2.21 | 1.68 | met |
| Output span (V) | 0.5 | 0.87 | 0.71 | 1.01 | met |
| Supply current (uA) | 40 at tt | 35.3 | | | met |
| Bias start-up after a 10 us ramp (us) | 100 | 17.9 | 12.7 | 15.0 | met |
| `vref` within 1 mV after a 10 us ramp (us) | 200 | 125 | 145 | 107 | met |
| Trim code | | 15 | 15 | 15 | |
| DAC span, code 0 to 31, reference from the bias block (mV) | 5.89 to 6.51 | 6.22 | 5.91 | 7.01 | missed at ff_hot, top end also at ss_cold |

The noise figure is an estimate from .noise in integration with `vp`, `vr` and `h` held at their sampled levels,
plus terms that .noise cannot give: 64 to 69 uV of kT/C from the next stage's two samples on 2 pF, and the shot
noise of the zero-bias diffusions on `pd` (S2) and `vp` (Sp), which BSIM4 leaves out. At tt the shares are OTA
110, follower 68, bias 32, `pd` diffusion 12 and `vp` diffusion 5 uV rms. At ff_hot they are `pd` diffusion 136,
OTA 128, follower 74, `vp` diffusion 59 and bias 45 uV rms, and the trim DAC's share is under 0.1 uV at every
corner.

The same 30 samples run at ss_cold and ff_hot with `signoff sim signoff/channel.toml offset --corner CORNER` gave
an auto-zero offset of 1.87 and 0.27 mV at 3 sigma and a held `vref` within 0.009 and 0.007 mV. These runs are
outside CI.

### Drawn switches

`layout/core.py` draws `switches` (`python3 layout/core.py` writes `build/layout/switches.gds`). `signoff run
signoff/core.toml --only drc,lvs,pex,spec` finds no DRC violation in Magic or KLayout, an LVS match (57 devices, 13
ports) and 1235 fF of extracted wiring, and the leakage row on the extracted cell gives 0.045 fA at tt, 0.003 fA at
ss_cold and 4.19 fA at ff_hot. `signoff/channel.toml` now simulates the extracted `switches`. Single runs at tt
(`signoff sim signoff/channel.toml BENCH --corner tt`, with `--samples 0` for `offset` and `--schematic` for the
first column) gave the figures below. The channel bench takes 1/C from a second `switches` cell whose `out` ramps
against a held `pd`, so the slope is judged against Cf as drawn (1.005 pF, against 0.999 pF on the schematic).

| Figure at tt | Schematic, no wire estimates | Extracted `switches` |
|---|---|---|
| Reset-switch leakage (fA) | 0.035 | 0.045 |
| Offset after auto-zero, no mismatch (mV) | 0.031 | 0.028 |
| Integration gain at 2 pA (V/s) | 1.982 | 1.970 |
| Slope against 1/C of Cf (%) | -1.02 | -1.02 |
| Offset after trim (mV) | -0.145 | -0.150 |
| Supply current (uA) | 35.3 | 35.3 |
| S1 and S3 overlap (ns) | 661 | 1080 |

The overlap falls while the supply ramps through about 0.3 to 0.55 V, before `vref` starts. The gates of the
break-before-make chain then all sit near half the supply, and the bench counts a switch as conducting above
`vref` + 0.2 V. The schematic met the row (0 ns) only while it carried 2 fF wire estimates on the gate nodes,
which a drawn cell may not keep.

Every row that is missed stands in `signoff/pending` with its figures, together with the parts that are not built
yet: the Python model, the `ota` layout and the top cell `core`, the logic testbench and flow, the datasheet, and
the model and logic faults.

## Commands

    make sim     # the whole channel at tt, with the trim logic in ngspice through d_cosim
    make test    # tests, then signoff run on every configuration in signoff/, then signoff/pending

Both install what they need that is missing from the machine. The continuous-integration entry is `.ci/run`.

`signoff` is the project's sign-off tool and the project needs it. It runs the benches at the three corners and
under mismatch and holds each figure to the specification's limits. Only a last line of SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which `make test` prints.
