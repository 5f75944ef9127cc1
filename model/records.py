#!/usr/bin/env python3
"""Generates doc/records.rst and its plots from the model, on the parameters of a model bench run at tt."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import channel  # noqa: E402

CURRENTS = (0.2e-12, 0.5e-12, 1e-12, 2e-12, 5e-12, 10e-12, 20e-12)
DRIFT_TIMES = (0.0, 0.05, 0.1, 0.15, 0.2, 0.25)
FRAMES = 20000
SEED = 20250
RESET_WINDOW = 10e-6
SPAN_BAND = 0.02
STEPS = 4000


# linearity

def leaves_span(times, output, band=SPAN_BAND):
    """Time and output change at which the incremental slope first leaves band of its first value, or None."""
    slope = np.diff(output) / np.diff(times)
    if slope[0] == 0:
        raise channel.ParameterError("the ramp has no slope at its start")
    outside = np.nonzero(np.abs(slope / slope[0] - 1) > band)[0]
    if len(outside) == 0:
        return None
    index = outside[0]
    return float(times[index]), float(output[index] - output[0])


def linearity(p, currents=CURRENTS, steps=STEPS):
    """One row a current: the output change over the frame, where the ramp leaves its span, and the deviation
    from the straight line through the rows that stay within it."""
    table = []
    for current in currents:
        times, _, output = channel.frame(p, current, steps=steps)
        table.append({"current": current, "change": float(output[-1] - output[0]),
                      "gain": float((output[-1] - output[0]) / p.frame), "leaves": leaves_span(times, output)})
    inside = [row for row in table if row["leaves"] is None]
    if len(inside) < 2:
        raise channel.ParameterError("fewer than two currents keep the ramp within its span")
    slope, intercept = np.polyfit([row["current"] for row in inside], [row["change"] for row in inside], 1)
    for row in table:
        row["deviation"] = row["change"] - (slope * row["current"] + intercept) if row["leaves"] is None else None
    return table, float(slope), float(intercept)


# offset drift

def offset_over_frame(p, photocurrent, moments=DRIFT_TIMES, steps=STEPS):
    """Input offset at each moment of a frame after the trim (V)."""
    start = channel.trimmed_offset(p)
    return [start + (channel.offset_drift(p, photocurrent, moment, steps) if moment > 0 else 0.0)
            for moment in moments]


def output_drift(p, moments=DRIFT_TIMES, steps=STEPS):
    """Output change from the leakage alone at each moment of a dark frame (V)."""
    times, _, output = channel.frame(p, 0.0, steps=steps, dark=False)
    return [float(np.interp(moment, times, output) - output[0]) for moment in moments]


# noise draws

def lorentzians(coefficient, exponent, low, high, per_decade=8):
    """Corner frequencies and variances of first-order processes whose sum has the density
    coefficient / f^exponent between low and high."""
    count = int(round(per_decade * math.log10(high / low))) + 1
    corners = np.logspace(math.log10(low), math.log10(high), count)
    spacing = math.log(10) / per_decade
    variances = coefficient * math.sin(math.pi * (2 - exponent) / 2) * corners ** (1 - exponent) * spacing
    return corners, variances


def ou_pairs(corners, variances, frames, period, gap, generator):
    """Samples at the start and the end of each frame of a sum of first-order processes, frames gap apart."""
    tau = 1 / (2 * math.pi * np.asarray(corners))
    sigma = np.sqrt(np.asarray(variances))
    state = sigma * generator.standard_normal(len(sigma))
    keep_frame, keep_gap = np.exp(-period / tau), np.exp(-gap / tau)
    fresh_frame, fresh_gap = sigma * np.sqrt(1 - keep_frame ** 2), sigma * np.sqrt(1 - keep_gap ** 2)
    starts, ends = np.empty(frames), np.empty(frames)
    for frame in range(frames):
        starts[frame] = state.sum()
        state = state * keep_frame + fresh_frame * generator.standard_normal(len(sigma))
        ends[frame] = state.sum()
        state = state * keep_gap + fresh_gap * generator.standard_normal(len(sigma))
    return starts, ends


def noise_draws(p, frames=FRAMES, seed=SEED):
    """Double-sampled output of each noise term over consecutive frames (V), from seeded draws."""
    generator = np.random.default_rng(seed)
    kt = channel.BOLTZMANN * (p.celsius + 273.15)
    gain = float(channel.follower_gain(p, p.vref))
    ota_gain = channel.noise_gain(p) * gain
    closed_loop = p.ota_unity / channel.noise_gain(p)
    draws = {}

    def white(density, bandwidth):
        sigma = math.sqrt(density * math.pi * bandwidth / 2)
        return sigma * (generator.standard_normal(frames) - generator.standard_normal(frames))

    def flicker(coefficient, exponent, bandwidth):
        corners, variances = lorentzians(coefficient, exponent, 1e-3 / p.frame, bandwidth)
        starts, ends = ou_pairs(corners, variances, frames, p.frame, RESET_WINDOW, generator)
        return ends - starts

    draws["ota"] = ota_gain * (white(p.ota_white, closed_loop) + flicker(p.ota_flicker, p.ota_exponent, closed_loop))
    draws["follower"] = (white(p.follower_white, p.follower_bandwidth)
                         + flicker(p.follower_flicker, p.follower_exponent, p.follower_bandwidth))
    draws["ktc"] = math.sqrt(kt / p.sample_cap) * (generator.standard_normal(frames) - generator.standard_normal(frames))
    draws["junction_pd"] = gain * math.sqrt(2 * kt * p.conductance_pd * p.frame) / p.feedback * generator.standard_normal(frames)
    held = math.exp(-p.conductance_vp * p.frame / p.pedestal)
    sample = math.sqrt(kt / p.pedestal) * generator.standard_normal(frames)
    relaxed = sample * held + math.sqrt(kt / p.pedestal * (1 - held * held)) * generator.standard_normal(frames)
    draws["junction_vp"] = ota_gain * (relaxed - sample)
    return draws


# page

def bench_figures(path, names=("frame_slope_vps", "model_slope_vps", "slope_diff_pct")):
    """Figures that the bench printed as 'name = number' into its log."""
    path = Path(path)
    if not path.is_file():
        raise channel.ParameterError(f"{path} does not exist")
    found = {}
    for line in path.read_text().splitlines():
        name, equals, text = line.partition(" = ")
        if equals and name in names:
            try:
                found[name] = float(text)
            except ValueError:
                raise channel.ParameterError(f"{path}: {line!r} does not end in a number") from None
    missing = [name for name in names if name not in found or not math.isfinite(found[name])]
    if missing:
        raise channel.ParameterError(f"{path} gives no {', '.join(missing)}")
    return found


def plots(p, table, total, rms, folder):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6, 3.6), dpi=100)
    for row in table:
        times, _, output = channel.frame(p, row["current"], steps=STEPS)
        axes.plot(1e3 * times, output, label=f"{1e12 * row['current']:g} pA")
        if row["leaves"] is not None:
            moment, change = row["leaves"]
            axes.plot(1e3 * moment, output[0] + change, "k.")
    axes.set_xlabel("time after the reset (ms)")
    axes.set_ylabel("channel output (V)")
    axes.legend(fontsize=7, ncol=2)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(folder / "records-linearity.png")
    pyplot.close(figure)

    figure, axes = pyplot.subplots(figsize=(6, 3.6), dpi=100)
    axes.hist(1e6 * total, bins=60, density=True, color="0.7", label=f"{len(total)} frames, {1e6 * np.std(total):.1f} uV rms")
    grid = np.linspace(-4.5 * rms, 4.5 * rms, 200)
    axes.plot(1e6 * grid, np.exp(-grid ** 2 / (2 * rms ** 2)) / (math.sqrt(2 * math.pi) * 1e6 * rms), "k",
              label=f"model, {1e6 * rms:.1f} uV rms")
    axes.set_xlabel("double-sampled output noise (uV)")
    axes.set_ylabel("density (1/uV)")
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(folder / "records-noise.png")
    pyplot.close(figure)


def table_rst(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    line = lambda cells: "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()  # noqa: E731
    return "\n".join([rule, line(header), rule, *map(line, rows), rule])


def page(p, parameters_path, bench_command, bench, table, slope, offset_dark, offset_lit, output_leak, draws, frames,
         seed):
    kt_terms = channel.noise_terms(p)
    rms = channel.noise(p)
    total = sum(draws.values())
    figures = channel.figures(p)
    lines = [
        ".. generated by model/records.py from the parameters of a model bench run; do not edit",
        "",
        "Records from the model",
        "======================",
        "",
        "These records follow the channel over full 250 ms frames with the model of ``model/channel.py``, which is",
        "too long a run for the transistors. The model's parameters come from the block simulations of the model",
        "bench at tt (1.8 V, 27 C) on the extracted core. In the same run the bench's transistor frame ramped at",
        f"{bench['frame_slope_vps']:.4f} V/s over its 10 ms window and the model at {bench['model_slope_vps']:.4f} V/s, "
        f"{bench['slope_diff_pct']:+.3f} % apart.",
        "The page and its plots were made by::",
        "",
        f"    {bench_command}",
        f"    python3 model/records.py --parameters {parameters_path} --out doc",
        "",
        "which ``make records`` runs. The noise draws use seed {seed} for {frames} frames.".format(seed=seed, frames=frames),
        "",
        "Parameters",
        "----------",
        "",
        table_rst(("Parameter", "Value"), [
            ("C between out and pd (pF)", f"{1e12 * p.feedback:.4f}"),
            ("other capacitance on pd (pF)", f"{1e12 * p.pd_other:.3f}"),
            ("noise gain", f"{channel.noise_gain(p):.3f}"),
            ("OTA gain at vref (dB)", f"{20 * math.log10(float(channel.ota_gain(p, p.vref))):.1f}"),
            ("aux ratio gm2/gm1", f"{channel.aux_ratio(p):.3f}"),
            ("follower gain at vref", f"{float(channel.follower_gain(p, p.vref)):.4f}"),
            ("Ch, Cr, Cp (pF)", f"{1e12 * p.hold:.2f}, {1e12 * p.reference:.2f}, {1e12 * p.pedestal:.2f}"),
            ("vref (V)", f"{p.vref:.4f}"),
            ("gain at 2 pA over the frame (V/s)", f"{figures['gain_vps']:.4f}"),
            ("slope against 1/C (%)", f"{figures['slope_error_pct']:.3f}"),
        ]),
        "",
        "Linearity",
        "---------",
        "",
        "Each current runs a full frame from the reset. The ramp leaves its span where its slope over one time step",
        f"first differs by more than {100 * SPAN_BAND:g} % from its value at the start of the frame. Unlike the swing",
        "bench, which takes the slope in 10 mV steps of the output, this also catches a ramp that stops before the frame",
        "ends.",
        "The deviation is taken from the straight line fitted to the currents that stay within the span",
        f"({1e-12 * slope:.5g} V/pA over the frame).",
        "",
    ]
    rows = []
    for row in table:
        if row["leaves"] is None:
            where = "stays within"
            deviation = f"{1e3 * row['deviation']:+.3f}"
        else:
            where = f"leaves at {1e3 * row['leaves'][0]:.1f} ms, {row['leaves'][1]:.3f} V"
            deviation = "out of span"
        rows.append((f"{1e12 * row['current']:g}", f"{row['change']:.4f}", f"{row['gain']:.4f}",
                     f"{row['gain'] / (1e12 * row['current']):.4f}", deviation, where))
    lines += [table_rst(("Current (pA)", "Change (V)", "Gain (V/s)", "Gain per pA (V/s)", "Deviation (mV)",
                         "Span"), rows), ""]
    missed = [row for row in table if row["leaves"] is not None]
    if missed:
        names = ", ".join(f"{1e12 * row['current']:g}" for row in missed)
        lines += [f"At {names} pA the output leaves its span before the frame ends, so a full frame fails at these",
                  "currents, and the output stops at the top of the OTA's range.", ""]
    lines += [".. image:: records-linearity.png", "", "Offset drift", "------------", "",
              "The input offset after the trim moves through the frame as vp, h and vr take the leakage of their",
              "switches and the share of the ramp that couples onto them. The output drift is the leakage alone, with",
              "neither photocurrent nor dark current.", ""]
    rows = [(f"{1e3 * moment:g}", f"{1e3 * dark:+.4f}", f"{1e3 * lit:+.4f}", f"{1e6 * leak:+.3f}")
            for moment, dark, lit, leak in zip(DRIFT_TIMES, offset_dark, offset_lit, output_leak)]
    lines += [table_rst(("Time (ms)", "Offset, dark (mV)", "Offset, 2 pA (mV)", "Output drift (uV)"), rows), ""]
    lines += ["Output noise", "------------", "",
              "Each term is drawn in time over consecutive frames, 10 us apart, and double-sampled as the next stage",
              "does. The flicker terms are sums of first-order processes spread over the band, so their draws follow the",
              "model's spectrum only as closely as that sum does.", ""]
    rows = [(name, f"{1e6 * math.sqrt(kt_terms[name]):.1f}", f"{1e6 * float(np.std(draws[name])):.1f}")
            for name in kt_terms]
    rows.append(("total", f"{1e6 * rms:.1f}", f"{1e6 * float(np.std(total)):.1f}"))
    lines += [table_rst(("Term", "Model (uV rms)", "Draws (uV rms)"), rows), "", ".. image:: records-noise.png", ""]
    return "\n".join(lines), total, rms


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--parameters", required=True, type=Path, help="parameters.json of a model bench run")
    parser.add_argument("--out", required=True, type=Path, help="folder for records.rst and its plots")
    parser.add_argument("--log", type=Path, help="the bench's printed figures (default: command.log beside the "
                        "parameters)")
    parser.add_argument("--bench-command", default="signoff sim signoff/channel.toml model --corner tt --samples 0 "
                        "--out build/signoff/records", help="the command that made the parameters, for the page")
    parser.add_argument("--frames", type=int, default=FRAMES)
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--no-plots", action="store_true", help="write the page without its plots")
    args = parser.parse_args(argv)
    try:
        p = channel.load(args.parameters)
        bench = bench_figures(args.log or args.parameters.parent / "command.log")
        if p.celsius != 27:
            raise channel.ParameterError(f"{args.parameters} is from {p.celsius:g} C, not from tt at 27 C")
        table, slope, _ = linearity(p)
        offset_dark = offset_over_frame(p, 0.0)
        offset_lit = offset_over_frame(p, 2e-12)
        output_leak = output_drift(p)
        draws = noise_draws(p, args.frames, args.seed)
        text, total, rms = page(p, args.parameters, args.bench_command, bench, table, slope, offset_dark, offset_lit,
                                output_leak, draws, args.frames, args.seed)
    except channel.ParameterError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    args.out.mkdir(parents=True, exist_ok=True)
    (args.out / "records.rst").write_text(text)
    if not args.no_plots:
        plots(p, table, total, rms, args.out)
    print(f"wrote {args.out / 'records.rst'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
