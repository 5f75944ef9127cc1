#!/usr/bin/env python3
"""Generates the datasheet's plots in doc/ from one run of the channel, stability, vref and noise benches."""

import argparse
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from wrdata import DataError, read_columns, read_raw  # noqa: E402

WAVES = ["out", "integ", "h", "vref", "code", "az", "rst", "track", "cmp_clk"]
WINDOW = ["integ", "h", "az", "rst", "track"]
WINDOW_STEP = 20e-9
CORNER = "tt"
VDD = 1.8
LOOPS = ["mag_az", "phase_az", "mag_reset", "phase_reset", "mag_int", "phase_int"]
VREF_CASES = {1: "vref buffer"}
LADDER_PARTS = {"ptat": "ladder current, PTAT part", "vbe": "ladder current, VBE part"}
# above this the feedback gate's capacitance loads the voltage injection, so the ratio no longer shows the loop
LADDER_TOP_HZ = 500e3


def crossings(time, values, level, rising=True):
    """Times at which values cross level in the given direction, by linear interpolation."""
    found = []
    for t0, t1, v0, v1 in zip(time, time[1:], values, values[1:]):
        if (v0 < level <= v1) if rising else (v0 > level >= v1):
            found.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return found


def window(waves, start, stop):
    keep = [index for index, t in enumerate(waves["scale"]) if start <= t <= stop]
    if len(keep) < 2:
        raise DataError(f"no samples between {start} and {stop} s")
    return {name: [values[index] for index in keep] for name, values in waves.items()}


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)
    print(f"wrote {path}")


def plot_frames(waves, opening, vdd, path):
    autozero = crossings(opening["scale"], opening["az"], vdd / 2, rising=True)
    if len(autozero) != 1:
        raise DataError(f"the window that opens the frame holds {len(autozero)} auto-zero phases, not 1")
    if max(b - a for a, b in zip(opening["scale"], opening["scale"][1:])) > WINDOW_STEP:
        raise DataError(f"the window that opens the frame is sampled more coarsely than {WINDOW_STEP:g} s")
    figure, (whole, zoom, logic) = plt.subplots(3, 1, figsize=(7.5, 7.5),
                                                gridspec_kw={"height_ratios": [3, 2, 1.2]})

    ms = [1e3 * t for t in waves["scale"]]
    whole.plot(ms, waves["integ"], label="OTA output")
    whole.plot(ms, waves["out"], label="channel output (follower)")
    whole.plot(ms, waves["vref"], label="vref", linestyle=":")
    whole.set_xlabel("time (ms)")
    whole.set_ylabel("V")
    whole.set_title(f"start-up, trim, a 50 pA frame and a 2 pA frame ({CORNER})")
    whole.legend(loc="upper right", fontsize="small")
    whole.grid(alpha=0.3)

    emptying = [moment for moment in crossings(opening["scale"], opening["rst"], vdd / 2, rising=True)
                if moment < autozero[0]]
    if not emptying:
        raise DataError("the window that opens the frame has no empty phase before its auto-zero")
    start = emptying[-1]
    part = window(opening, start - 2e-6, start + 14e-6)
    us = [1e6 * (t - start) for t in part["scale"]]
    zoom.plot(us, part["integ"], label="OTA output")
    zoom.plot(us, part["h"], label="h")
    zoom.set_ylabel("V")
    zoom.set_title("the 10 us window that opens the 2 pA frame")
    zoom.legend(loc="upper right", fontsize="small")
    zoom.grid(alpha=0.3)
    for offset, name in enumerate(["rst", "az", "track"]):
        logic.plot(us, [value / vdd + 1.5 * (2 - offset) for value in part[name]], label=name)
        logic.text(us[0] - 0.3, 1.5 * (2 - offset) + 0.3, name, ha="right", fontsize="small")
    logic.set_yticks([])
    logic.set_xlabel("time from the start of the frame's empty phase (us)")
    logic.grid(alpha=0.3)
    zoom.sharex(logic)
    save(figure, path)


def plot_trim(waves, vdd, path):
    strobes = crossings(waves["scale"], waves["cmp_clk"], vdd / 2, rising=True)
    if len(strobes) != 5:
        raise DataError(f"the channel run holds {len(strobes)} comparator strobes, not 5")
    part = window(waves, strobes[0] - 40e-6, strobes[-1] + 10e-6)
    us = [1e6 * t for t in part["scale"]]
    figure, (analog, code) = plt.subplots(2, 1, figsize=(7.5, 5), sharex=True,
                                          gridspec_kw={"height_ratios": [2, 1]})
    analog.plot(us, part["integ"], label="OTA output")
    analog.plot(us, part["h"], label="h (auto-zero level)")
    for strobe in strobes:
        analog.axvline(1e6 * strobe, color="grey", linewidth=0.6)
    analog.set_ylabel("V")
    analog.set_title(f"trim search: five trials, each read by the comparator at its strobe ({CORNER})")
    analog.legend(loc="upper right", fontsize="small")
    analog.grid(alpha=0.3)
    code.step(us, part["code"], where="post")
    code.set_ylabel("code")
    code.set_xlabel("time (us)")
    code.set_ylim(-1, 32)
    code.grid(alpha=0.3)
    save(figure, path)


def plot_loops(loops, vref_loops, ladder_loops, path):
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(7.5, 6), sharex=True)
    for key, label in (("az", "auto-zero"), ("reset", "reset"), ("int", "integrate")):
        magnitude.semilogx(loops["scale"], loops[f"mag_{key}"], label=label)
        phase.semilogx(loops["scale"], loops[f"phase_{key}"], label=label)
    for case, (columns, label) in vref_loops.items():
        magnitude.semilogx(columns["scale"], columns["loop_db"], label=label, linestyle="--")
        phase.semilogx(columns["scale"], columns["loop_deg"], label=label, linestyle="--")
    for part, (columns, label) in ladder_loops.items():
        part_columns = window(columns, 0.0, LADDER_TOP_HZ)
        magnitude.semilogx(part_columns["scale"], part_columns[f"{part}_db"], label=label, linestyle=":")
        phase.semilogx(part_columns["scale"], part_columns[f"{part}_deg"], label=label, linestyle=":")
    magnitude.axhline(0, color="grey", linewidth=0.6)
    magnitude.set_ylabel("loop gain (dB)")
    magnitude.set_ylim(-60, 140)
    magnitude.set_title(f"loop gain of the OTA's three loops, the vref buffer and the ladder loops ({CORNER})")
    magnitude.legend(loc="upper right", fontsize="small")
    magnitude.grid(alpha=0.3)
    phase.axhline(-180, color="grey", linewidth=0.6, linestyle=":")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    phase.grid(alpha=0.3)
    save(figure, path)


def plot_noise(noise, period, path):
    frequency = noise["frequency"]
    density = noise["onoise_spectrum"]
    # the weight 4 sin^2(pi f T) swings between 0 and 4 faster than the grid, so its envelope is drawn
    envelope = [min(4.0, 4 * (math.pi * f * period) ** 2) for f in frequency]
    figure, axes = plt.subplots(figsize=(7.5, 4))
    axes.loglog(frequency, [1e9 * value for value in density], label="output density")
    axes.loglog(frequency, [1e9 * value * math.sqrt(w) for value, w in zip(density, envelope)],
                label="output density times the square root of the weight's envelope")
    twin = axes.twinx()
    twin.loglog(frequency, envelope, color="grey", linestyle="--", label="weight 4 sin^2(pi f T), envelope")
    twin.set_ylabel("weight, T = 250 ms")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("nV/rtHz")
    axes.set_title(f"output noise in integration and its double-sampling weight ({CORNER})")
    lines = axes.get_legend_handles_labels()
    more = twin.get_legend_handles_labels()
    axes.legend(lines[0] + more[0], lines[1] + more[1], loc="lower left", fontsize="small")
    axes.grid(alpha=0.3, which="major")
    save(figure, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="the spec folder of a signoff sim run of channel, stability, vref and noise")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)

    runs = Path(args.runs)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        waves = read_columns(runs / "channel" / CORNER / "channel_waves.txt", WAVES)
        opening = read_columns(runs / "channel" / CORNER / "channel_window.txt", WINDOW)
        plot_frames(waves, opening, VDD, out / "frames.png")
        plot_trim(waves, VDD, out / "trim-search.png")
        loops = read_columns(runs / "stability" / CORNER / "loops.txt", LOOPS)
        vref_loops = {case: (read_columns(runs / "vref" / CORNER / f"vref_loop_{case}.txt",
                                          ["loop_db", "loop_deg"]), label)
                      for case, label in VREF_CASES.items()}
        ladder_loops = {part: (read_columns(runs / "vref" / CORNER / f"ladder_loop_{part}.txt",
                                            [f"{part}_db", f"{part}_deg"]), label)
                        for part, label in LADDER_PARTS.items()}
        plot_loops(loops, vref_loops, ladder_loops, out / "loop-gain.png")
        plot_noise(read_raw(runs / "noise" / CORNER / "noise.raw"), 0.25, out / "noise-density.png")
    except DataError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
