#!/usr/bin/env python3
"""Writes the inputs of the measurement tests, wrdata and raw files, into one folder."""

import argparse
import json
import math
import shutil
import struct
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
OUT = ROOT / "build" / "cases"


def write(name, rows, note):
    lines = [f"# written by tests/cases/make_cases.py: {note}"]
    lines += [" ".join(f"{value:.12e}" for value in row) for row in rows]
    (OUT / name).write_text("\n".join(lines) + "\n")
    print(f"{name}: {note}")


def log_grid(start, stop, per_decade):
    count = int(round(per_decade * math.log10(stop / start)))
    return [start * 10 ** (k / per_decade) for k in range(count + 1)]


def linear_grid(start, stop, step):
    return [start + k * step for k in range(int(round((stop - start) / step)) + 1)]


def raw_header(vectors, values_line):
    names = list(vectors)
    lines = ["Title: test case written by tests/cases/make_cases.py", "Date: none", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(vectors[names[0]])}", "Variables:"]
    lines += [f"\t{index}\t{vector}\tvoltage-density" for index, vector in enumerate(names)]
    return lines + [values_line]


def write_raw(name, vectors, note):
    """An ngspice ASCII raw file of one real plot: {vector name: values}, the scale first."""
    names = list(vectors)
    lines = raw_header(vectors, "Values:")
    for point in range(len(vectors[names[0]])):
        lines += [f" {point}\t{vectors[names[0]][point]:.12e}"] + [f"\t{vectors[vector][point]:.12e}" for vector in names[1:]]
    (OUT / name).write_text("\n".join(lines) + "\n")
    print(f"{name}: {note}")


def write_binary_raw(name, vectors, note):
    """The same plot with binary values, as ngspice writes it with filetype=binary."""
    names = list(vectors)
    values = [vectors[vector][point] for point in range(len(vectors[names[0]])) for vector in names]
    (OUT / name).write_bytes(("\n".join(raw_header(vectors, "Binary:")) + "\n").encode() + struct.pack(f"<{len(values)}d", *values))
    print(f"{name}: {note}")


def main():
    # noise spectra in V/sqrt(Hz), with per-device terms named as ngspice names them, and an input density in
    # A/sqrt(Hz) that makes the transfer from pd that of an ideal integrator on 1 pF
    grid = log_grid(1e-3, 1e6, 20)
    current = [100e-9 * 2 * math.pi * f * 1e-12 for f in grid]
    ota = "onoise.m.xdut.xcore.xota.xinp.msky130_fd_pr__pfet_01v8_lvt"
    follower = "onoise.m.xdut.xfollower.xm1.msky130_fd_pr__nfet_01v8_lvt"
    resistor = "onoise_r.xdut.xbias.xrb1.rbody"
    diode = "onoise_d.xdut.xcore.xwell.dsky130_fd_pr__model__parasitic__diode_pw2dn"
    bipolar = "onoise_q.xdut.xbias.xlq.qsky130_fd_pr__pnp_05v5_w3p40l3p40"
    write_raw("white_noise.raw", {"frequency": grid, "inoise_spectrum": current, "onoise_spectrum": [100e-9] * len(grid),
                                  ota: [60e-9] * len(grid), ota + ".1overf": [50e-9] * len(grid),
                                  follower: [80e-9] * len(grid), resistor: [40e-9] * len(grid),
                                  resistor + "_thermal": [30e-9] * len(grid), resistor + "_1overf": [26e-9] * len(grid),
                                  diode: [20e-9] * len(grid), diode + "_id": [20e-9] * len(grid),
                                  bipolar: [30e-9] * len(grid), bipolar + "_ic": [25e-9] * len(grid),
                                  bipolar + "_ib": [16e-9] * len(grid)},
              "100 nV/sqrt(Hz) from 1 mHz to 1 MHz, of which 60 from the ota, 80 from the follower, 40 from a bias "
              "resistor, 30 from a bias pnp and 20 from a switch well diode in the core")

    write_binary_raw("white_noise_binary.raw", {"frequency": grid, "inoise_spectrum": current,
                                                "onoise_spectrum": [100e-9] * len(grid)},
                     "100 nV/sqrt(Hz) from 1 mHz to 1 MHz, binary")

    write_raw("junctions.raw", {"g_pd": [1e-12], "g_vp": [2e-12], "gain_vp": [3.0], "c_vp": [4e-12]},
              "1 pS on pd, 2 pS on vp, a gain of 3 from vp and 4 pF on vp")
    write_raw("junctions_negative.raw", {"g_pd": [-1e-12], "g_vp": [2e-12], "gain_vp": [3.0], "c_vp": [4e-12]},
              "a negative conductance on pd")
    write_raw("junctions_short.raw", {"g_pd": [1e-12], "g_vp": [2e-12], "gain_vp": [3.0]},
              "no capacitance on vp")

    grid = log_grid(1e-3, 1e8, 100)
    write_raw("lowpass_noise.raw", {"frequency": grid, "onoise_spectrum": [100e-9 / math.sqrt(1 + (f / 1e4) ** 2) for f in grid]},
              "100 nV/sqrt(Hz) through a 10 kHz single pole")

    for centre, name in ((2.0, "band_at_2hz.raw"), (4.0, "band_at_4hz.raw")):
        grid = linear_grid(0.5, 6.0, 0.005)
        write_raw(name, {"frequency": grid, "onoise_spectrum": [1e-6 if abs(f - centre) <= 0.1 else 0.0 for f in grid]},
                  f"1 uV/sqrt(Hz) within 0.1 Hz of {centre:g} Hz")

    text = (OUT / "white_noise.raw").read_text().split("\n")
    (OUT / "cut_noise.raw").write_text("\n".join(text[: len(text) // 2]) + "\n")
    print("cut_noise.raw: the first half of white_noise.raw")

    # ramps: time, output voltage, time, rst
    def ramp(knee_volts, factor, rising=True, reset=(0.8e-3, 1e-3)):
        rows = []
        sign = 1 if rising else -1
        for t in linear_grid(0.0, 12e-3, 10e-6):
            excursion = 100.0 * max(t - 1e-3, 0.0)
            if excursion > knee_volts:
                excursion = knee_volts + (excursion - knee_volts) * factor
            jump = 0.001 if t > 0.5e-3 else 0.0
            rst = 1.8 if reset and reset[0] <= t < reset[1] else 0.0
            rows.append((t, 0.7 + sign * (jump + excursion), t, rst))
        return rows

    write("ramp_slows.txt", ramp(0.5, 0.95), "100 V/s from 1 ms, 5 % slower beyond 0.5 V, a 1 mV step at 0.5 ms")
    write("ramp_speeds.txt", ramp(0.3, 1.03), "100 V/s from 1 ms, 3 % faster beyond 0.3 V")
    write("ramp_falls.txt", ramp(0.5, 0.95, rising=False), "the first ramp, falling")
    write("ramp_straight.txt", ramp(5.0, 1.0), "100 V/s from 1 ms with no bend, 1.1 V in all")
    write("ramp_early_reset.txt", ramp(0.5, 0.95, reset=(0.1e-3, 0.2e-3)), "the first ramp with its reset ending at 0.2 ms")
    write("ramp_no_reset.txt", ramp(0.5, 0.95, reset=None), "the first ramp with rst never high")
    (OUT / "garbled.txt").write_text("# written by tests/cases/make_cases.py: a row with a word in it\n"
                                      "0.0 1.0 0.0 0.0\n1.0e-3 not-a-number 1.0e-3 0.0\n")
    print("garbled.txt: a row with a word in it")

    # copies of the logic and its benches for tb/run.sh, one of them broken in each way
    def logic_tree(name, path, old, new, note):
        tree = OUT / name
        shutil.rmtree(tree, ignore_errors=True)
        for folder in ("rtl", "tb"):
            shutil.copytree(ROOT / folder, tree / folder)
        if path:
            text = (tree / path).read_text()
            assert old in text, f"{old!r} is not in {path}"
            (tree / path).write_text(text.replace(old, new))
        print(f"{name}: {note}")

    logic_tree("logic_clean", None, None, None, "rtl/ and tb/ as they are")
    logic_tree("logic_syntax_error", "rtl/trim_search.sv", "bit_mask <= bit_mask >> 1;", "bit_mask <= bit_mask >> 1",
               "a semicolon missing in trim_search")
    logic_tree("logic_no_figure", "tb/channel_control_reset_tb.sv", '$display("unknown_outputs = %0d", count);', "",
               "the reset test prints no figure")
    logic_tree("logic_no_failures", "tb/channel_control_tb.sv", '$display("failures = %0d", failures);', "",
               "the testbench prints no figure")
    logic_tree("logic_fatal", "tb/channel_control_tb.sv", "$finish(0);", "$fatal(1);", "the bench stops with $fatal")
    logic_tree("logic_shared_decision", "rtl/trim_search.sv", "if (!q[slice])", "if (!q[0])",
               "every slice's search reads the decision of slice 0")

    # flow summaries as flow/timing.tcl writes them, and router reports and logs as the detailed router writes them
    def timing(slow_setup, slow_hold, fast_setup, fast_hold, problems=0, drop=None):
        rows = [("constraint_problems", problems), ("slow setup", slow_setup), ("slow hold", slow_hold),
                ("fast setup", fast_setup), ("fast hold", fast_hold), ("cells", 200), ("cell_area_um2", "2500.0"),
                ("die_area_um2", "5800.0")]
        return "".join(f"{key} {value}\n" for key, value in rows if key != drop)

    def violation(kind, nets, layer):
        return f"violation type: {kind}\n\tsrcs: {nets}\n\tbbox = (40.1800, 33.7600) - (40.3200, 33.9000) on Layer {layer}\n"

    def route_log(*counts):
        return "".join(f"    Completing 100% with {n} violations.\n[INFO DRT-0199]   Number of violations = {n}.\n"
                       for n in counts)

    cases = {
        "timing_slow_worse.txt": (timing("8.4514", "0.6042", "9.3769", "0.1478"),
                                  "setup worse at slow (8.4514 against 9.3769 ns), hold worse at fast (0.1478 against 0.6042 ns)"),
        "timing_fast_worse.txt": (timing("9.3769", "0.1478", "8.4514", "0.6042"),
                                  "the same slacks with the corners swapped"),
        "timing_negative.txt": (timing("-2.5000", "0.3000", "1.2500", "-0.0400"),
                                "setup -2.5 ns at slow and hold -0.04 ns at fast"),
        "timing_no_fast_hold.txt": (timing("8.4514", "0.6042", "9.3769", "0.1478", drop="fast hold"),
                                    "no hold slack at the fast corner"),
        "timing_unconstrained.txt": (timing("1e+30", "0.6042", "9.3769", "0.1478"),
                                     "the timer's infinite slack at slow, where nothing is constrained"),
        "timing_problems.txt": (timing("8.4514", "0.6042", "9.3769", "0.1478", problems=2),
                                "two findings of check_setup"),
        "timing_garbled.txt": (timing("8.4514", "0.6042", "9.3769", "0.1478") + "typical setup 3.0\n",
                               "a line for a corner that the flow does not time"),
        "drc_clean.rpt": ("", "the empty report of a clean route"),
        "drc_three.rpt": (violation("Short", "net:_120_ net:search.state\\[1\\]", "met1")
                          + violation("Short", "net:_094_ net:_115_", "met1")
                          + violation("Metal Spacing", "net:net3 net:search.state\\[2\\]", "met2"),
                          "two shorts and one spacing violation"),
        "drc_garbled.rpt": (violation("Short", "net:_094_ net:_115_", "met1") + "Segmentation fault\n",
                            "a report cut off by a crash"),
        "route_clean.log": (route_log(2, 0), "2 violations in the first pass, none at the end"),
        "route_three.log": (route_log(15, 3), "15 violations in the first pass, 3 at the end"),
        "route_unfinished.log": ("[INFO DRT-0195] Start detail routing.\n", "a log that stops before any count"),
    }
    for name, (text, note) in cases.items():
        (OUT / name).write_text(text)
        print(f"{name}: {note}")
    model_cases()


def model_parameters(**changes):
    """Parameters of an ideal channel with round numbers: 1 pF feedback, 0.4 pF more on pd, so a noise gain of 3.4,
    a follower gain of 0.98 and no leakage."""
    levels = [0.7, 1.0, 1.3, 1.6]
    values = {
        "feedback": 1e-12, "pd_other": 0.4e-12, "hold": 6e-12, "reference": 6e-12, "pedestal": 4e-12,
        "coupling_h": 0.0, "coupling_vr": 0.0, "coupling_vp": 0.0,
        "ota_levels": levels, "ota_gain": [1e12] * 4, "aux_gain": 1e11, "ota_offset": 0.0, "ota_unity": 1e6,
        "follower_levels": levels, "follower_gain": [0.98] * 4, "follower_start": 0.2,
        "leak_levels": levels, "leak_pd": [0.0] * 4, "leak_h": [0.0] * 4, "leak_vr": [0.0] * 4, "leak_vp": [0.0] * 4,
        "injection_vp": 0.0, "injection_aux": 0.0,
        "ota_white": 1e-15, "ota_flicker": 1e-11, "ota_exponent": 1.0,
        "follower_white": 4e-15, "follower_flicker": 1e-11, "follower_exponent": 1.0, "follower_bandwidth": 4e5,
        "conductance_pd": 1e-14, "conductance_vp": 2e-14, "vref": 0.7, "celsius": 27.0,
    }
    values.update(changes)
    return values


def model_cases():
    (OUT / "model_ideal.json").write_text(json.dumps(model_parameters()) + "\n")
    print("model_ideal.json: model parameters of an ideal channel, 1 pF and a follower gain of 0.98")
    missing = model_parameters()
    del missing["hold"]
    (OUT / "model_missing.json").write_text(json.dumps(missing) + "\n")
    print("model_missing.json: the same without the capacitance on h")
    (OUT / "model_garbled.json").write_text(json.dumps(model_parameters(feedback="1 pF")) + "\n")
    print("model_garbled.json: the feedback capacitance as words")
    (OUT / "model_cut.json").write_text(json.dumps(model_parameters())[:200] + "\n")
    print("model_cut.json: the first 200 characters of model_ideal.json")
    (OUT / "model_bench.log").write_text("frame_slope_vps = 1.96\nmodel_slope_vps = 1.95\nslope_diff_pct = -0.51\n"
                                         "gain_vps = 1.97\n")
    print("model_bench.log: figures as the model bench prints them")
    (OUT / "model_bench_cut.log").write_text("frame_slope_vps = 1.96\nmodel_slope_vps = 1.95\n")
    print("model_bench_cut.log: the same without the slope difference")

    mim = "sky130_fd_pr__cap_mim_m3_1"

    # stand-ins for the kit and the cells, with round values, for the model's decks
    header = [
        "* stand-ins for the kit, written by tests/cases/make_cases.py",
        ".param vdd=1.8",
        ".subckt sky130_fd_pr__model__parasitic__diode_pw2dn anode cathode area=1 perim=1",
        ".ends",
        ".subckt sky130_fd_pr__model__parasitic__diode_ps2dn anode cathode area=1 perim=1",
        ".ends",
        f".subckt {mim} top bottom w=1 l=1",
        "c1 top bottom {2e-15 * w * l}",
        ".ends",
        ".subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0",
        "r1 d s 100k",
        ".ends",
    ]
    (OUT / "model_stub_header.spice").write_text("\n".join(header) + "\n")
    print("model_stub_header.spice: vdd 1.8 V, open well diodes, a mim of 2 fF/um^2 and an nfet of 100 kohm")
    cells = [
        "* stand-ins for the cells, written by tests/cases/make_cases.py",
        ".subckt bias vdd vss vref_raw ib0 ib1 ib2 ib3 idac0 idac1 idac2 idac3",
        "vref vref_raw vss 0.7",
        "rib ib0 vss 1meg",
        "rdac idac0 vss 1meg",
        ".ends",
        ".subckt vref_buffer vdd vss vref_raw vref ib ib_ota ib_fol",
        "ebuffer vref vss vref_raw vss 1",
        "rota ib_ota vss 1meg",
        "rfol ib_fol vss 1meg",
        ".ends",
        ".subckt trim_dac vdd vss vref ib d0 d1 d2 d3 d4 az tap",
        "rtap tap vref 1k",
        ".ends",
        ".subckt follower vdd vss in out ib",
        "eout source vss in vss 0.98",
        "rout source out 10k",
        ".ends",
        "* gain 1000 from inp - inn less 2 mV, 100 from azp - azn, one pole at 100 kHz",
        ".subckt ota vdd vss inp inn azp azn out ib",
        "bgain open vss v = 0.7 + 1000 * (v(inp) - v(inn) - 2m) + 100 * (v(azp) - v(azn))",
        "rpole open out 1meg",
        "cpole out vss 1.59155p",
        ".ends",
        "* 1 pF from out to pd, 6 pF on h and vr, 4 pF on vp, couplings of 10, 20 and 5 fF from out,",
        "* 1, 2, -3 and 4 fA into pd, h, vr and vp, 1 pS from pd to vref and 0.5 pS from vp to tap,",
        "* switches that open at half the supply, and 1.8 V falls onto h through 6 fF and onto vp through 4 fF",
        "* 100 ns after the injection deck's az and track fall, once the switches have opened",
        ".subckt switches vdd vss out pd h vr vref tap vp az hold rst track",
        "saux out h az vss switch",
        "sr vref vr az vss switch",
        "sp tap vp track vss switch",
        ".model switch sw vt=0.9 vh=0 ron=1k roff=1e20",
        "vaz_late az_late vss pwl(0 1.8 5.1u 1.8 5.102u 0)",
        "vtrack_late track_late vss pwl(0 1.8 6.1u 1.8 6.102u 0)",
        "cazh az_late h 6f",
        "ctrackp track_late vp 4f",
        f"xcf out pd {mim} w=20 l=25",
        "ch h vss 6p",
        "cr vr vss 6p",
        "cp vp vss 4p",
        "couth out h 10f",
        "coutr out vr 20f",
        "coutp out vp 5f",
        "ipd vss pd 1f",
        "ih vss h 2f",
        "ivr vr vss 3f",
        "ivp vss vp 4f",
        "rpd pd vref 1e12",
        "rvp vp tap 2e12",
        ".ends",
    ]
    (OUT / "model_stub_cells.spice").write_text("\n".join(cells) + "\n")
    print("model_stub_cells.spice: cells of ideal elements with the values in their comments")

    # noise spectra as ngspice's wrdata writes them, in V/sqrt(Hz)
    grid = log_grid(1e-2, 1e7, 20)
    rows = [(f, math.sqrt((4e-15 + 1e-11 / f ** 0.9) / (1 + (f / 3e5) ** 2))) for f in grid]
    (OUT / "spectrum_follower.txt").write_text("".join(f" {f:.8e}  {v:.8e} \n" for f, v in rows))
    print("spectrum_follower.txt: 4e-15 V^2/Hz white and 1e-11 / f^0.9 through a pole at 300 kHz")
    (OUT / "spectrum_garbled.txt").write_text("".join(f" {f:.8e}  {v:.8e} \n" for f, v in rows[:20]) + " 1e3 nan-value\n")
    print("spectrum_garbled.txt: 20 rows of the same and a row with a word in it")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=OUT, help="folder for the cases")
    OUT = parser.parse_args().out
    OUT.mkdir(parents=True, exist_ok=True)
    main()
