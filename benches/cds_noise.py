#!/usr/bin/env python3
"""Output noise after correlated double sampling, from an ngspice .noise spectrum."""

import argparse
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from wrdata import DataError, read_raw  # noqa: E402

BOLTZMANN = 1.380649e-23


def weight_moments(f, period):
    """Antiderivatives at f of 4 sin^2(pi f T) and of f 4 sin^2(pi f T)."""
    c = 2 * math.pi * period
    plain = 2 * f - 2 * math.sin(c * f) / c
    first = f * f - 2 * (f * math.sin(c * f) / c + math.cos(c * f) / (c * c))
    return plain, first


def cds_power(frequency, density, period):
    """Integral of density x 4 sin^2(pi f T) over the grid, with density linear in f between points (V^2)."""
    if len(frequency) != len(density) or len(frequency) < 2:
        raise DataError("the spectrum needs two or more points and one density for each frequency")
    if any(b <= a for a, b in zip(frequency, frequency[1:])):
        raise DataError("frequencies must rise")
    if any(value < 0 for value in density):
        raise DataError("a power density cannot be negative")
    if period <= 0:
        raise DataError("the sampling interval must be positive")

    total = 0.0
    for (f0, s0), (f1, s1) in zip(zip(frequency, density), zip(frequency[1:], density[1:])):
        slope = (s1 - s0) / (f1 - f0)
        intercept = s0 - slope * f0
        plain0, first0 = weight_moments(f0, period)
        plain1, first1 = weight_moments(f1, period)
        total += intercept * (plain1 - plain0) + slope * (first1 - first0)
    return total


def sampled_ktc(capacitance, celsius):
    """Power of the kT/C noise of two independent samples on one capacitor (V^2)."""
    return 2 * BOLTZMANN * (celsius + 273.15) / capacitance


def relaxed_ktc(capacitance, conductance, period, celsius):
    """Power of the difference of two samples a period apart on a held capacitor that relaxes through a
    conductance towards a quiet level (V^2)."""
    return sampled_ktc(capacitance, celsius) * (1 - math.exp(-conductance * period / capacitance))


def device_totals(vectors):
    """Names of the per-device output noise densities, without the separate sources inside each device.

    ngspice names a MOS total onoise.m.PATH and its sources PATH.id, PATH.1overf, and so on, while a resistor, a
    diode or a bipolar is onoise_r.PATH, onoise_d.PATH or onoise_q.PATH with sources PATH_thermal, PATH_ic, and so on.
    """
    names = [name for name in vectors if name.startswith(("onoise.", "onoise_r.", "onoise_d.", "onoise_q."))]
    present = set(names)
    return [name for name in names
            if name.rpartition(".")[0] not in present
            and (name.startswith("onoise.") or name.rpartition("_")[0] not in present)]


def block_of(name, top):
    """The block that a device belongs to: the instance after top, or the one after the slice and the core.

    A device placed in the slice or the core itself counts as that level's, so the well junctions of the
    switches, which sit beside the core instance, count as the slice's.
    """
    path = name.split(".")
    if top not in path:
        return "other"
    below = path[path.index(top) + 1:-1]
    if below and below[0] == "xslice" and len(below) > 2:
        below = below[1:]
    if below and below[0] == "xcore" and len(below) > 1:
        below = below[1:] if len(below) > 2 else ["core"]
    return below[0].removeprefix("x") if below else "other"


def junction_terms(junctions, frequency, transfer_pd, period, celsius):
    """Output powers from the shot noise of the zero-bias diffusions on pd and vp (V^2), which BSIM4 leaves out.

    A junction at zero bias carries 2 q (Is + Is), that is 4 k T g. On pd it is integrated on Cf, with the
    transfer from a current into pd to the output (V/A at each frequency). On vp it lets the held sample relax
    towards tap, so the two samples of a frame differ by 2 (k T / C) (1 - exp(-g T / C)), which reaches the output
    with the gain from vp.
    """
    for name in ("g_pd", "g_vp", "gain_vp", "c_vp"):
        if name not in junctions or len(junctions[name]) != 1:
            raise DataError(f"the junction file needs one value of {name}")
    g_pd, g_vp = junctions["g_pd"][0], junctions["g_vp"][0]
    gain_vp, c_vp = junctions["gain_vp"][0], junctions["c_vp"][0]
    if min(g_pd, g_vp) < 0:
        raise DataError("a junction conductance cannot be negative")
    if gain_vp <= 0 or c_vp <= 0:
        raise DataError("the gain from vp and the capacitance on vp must be positive")
    kt = BOLTZMANN * (celsius + 273.15)
    on_pd = cds_power(frequency, [4 * kt * g_pd * gain * gain for gain in transfer_pd], period)
    on_vp = gain_vp * gain_vp * relaxed_ktc(c_vp, g_vp, period, celsius)
    return on_pd, on_vp


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("raw", help="ngspice raw file of the noise1 plot, written with a summary at every point")
    parser.add_argument("--top", default="xdut", help="instance name of the circuit whose blocks are listed")
    parser.add_argument("--period", type=float, default=0.25, help="time between the two samples (s)")
    parser.add_argument("--sample-cap", type=float, default=2e-12, help="sampling capacitor of the next stage (F)")
    parser.add_argument("--celsius", type=float, default=70.0, help="temperature for the kT/C and junction terms")
    parser.add_argument("--junctions", required=True,
                        help="raw file of g_pd, g_vp (S), gain_vp and c_vp (F), one value each")
    args = parser.parse_args(argv)

    try:
        vectors = read_raw(args.raw)
        for name in ("frequency", "onoise_spectrum", "inoise_spectrum"):
            if name not in vectors:
                raise DataError(f"{args.raw} holds no {name}")
        frequency = vectors["frequency"]
        amplifier = cds_power(frequency, [value * value for value in vectors["onoise_spectrum"]], args.period)
        if min(vectors["inoise_spectrum"]) <= 0:
            raise DataError(f"{args.raw} has an input noise density that is not positive")
        transfer_pd = [output / current for output, current in zip(vectors["onoise_spectrum"], vectors["inoise_spectrum"])]
        on_pd, on_vp = junction_terms(read_raw(args.junctions), frequency, transfer_pd, args.period, args.celsius)
        blocks = {}
        for name in device_totals(vectors):
            density = [value * value for value in vectors[name]]
            blocks.setdefault(block_of(name, args.top), []).append(density)
        for block, densities in sorted(blocks.items()):
            power = cds_power(frequency, [sum(values) for values in zip(*densities)], args.period)
            print(f"term_{block}_uv = {1e6 * math.sqrt(power):.4g}")
    except DataError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    sampling = sampled_ktc(args.sample_cap, args.celsius)
    print(f"noise_amplifier_uv = {1e6 * math.sqrt(amplifier):.4g}")
    print(f"noise_ktc_uv = {1e6 * math.sqrt(sampling):.4g}")
    print(f"noise_junction_pd_uv = {1e6 * math.sqrt(on_pd):.4g}")
    print(f"noise_junction_vp_uv = {1e6 * math.sqrt(on_vp):.4g}")
    print(f"noise_uv = {1e6 * math.sqrt(amplifier + sampling + on_pd + on_vp):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
