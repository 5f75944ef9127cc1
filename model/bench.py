#!/usr/bin/env python3
"""Block simulations at one corner, the model on their figures, and a short transistor frame to compare with."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import wrdata  # noqa: E402
from model import channel  # noqa: E402

DECKS = Path(__file__).resolve().parent / "decks"
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}

# frame timing: two priming windows, the frame's window, and the slope window after its reset ends
WINDOWS = (200e-6, 300e-6, 400e-6)
PHASES = (("empty", 0, 0, 1, 1, 3e-6), ("autozero", 1, 1, 0, 1, 4e-6), ("gap", 0, 0, 0, 1, 1e-6),
          ("reset", 0, 0, 1, 0, 2e-6))
EDGE = 5e-9
SLOPE_BEGIN = 1e-3
SLOPE_END = 11e-3
PHOTOCURRENT = 2e-12

# held nodes against vref in integrate: pd, h and vr at it, vp at the pedestal of code 16
PEDESTAL_16 = 0.1e-3

class BenchError(Exception):
    pass


# netlist

def spice_number(text):
    """A SPICE value such as 5.9e-15, 10f or 2.5meg read as a float."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.strip().lower())
    if not match:
        raise BenchError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


# decks

def phase_pwl(vdd, windows=WINDOWS):
    """PWL points of az, hold, rst and track: idle in reset with track high, then each window's phases."""
    pwl = {}
    for column, name in enumerate(("az", "hold", "rst", "track")):
        level = (0, 0, 1, 1)[column]
        points = [(0.0, level)]
        for start in windows:
            moment = start
            for phase in PHASES:
                wanted = phase[1 + column]
                if wanted != level:
                    points += [(moment, level), (moment + EDGE, wanted)]
                    level = wanted
                moment += phase[5]
            if level != 0:
                points += [(moment, level), (moment + EDGE, 0)]
                level = 0
        pwl[name] = " ".join(f"{moment:.9g} {value * vdd:.6g}" for moment, value in points)
    return pwl


def render(template, values):
    text = (DECKS / template).read_text()
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise BenchError(f"{template} has no value for {', '.join(sorted(set(left)))}")
    return text


FAILURES = re.compile(r"^\s*(error|fatal)|doanalyses|simulation\(s\) aborted|timestep too small|singular matrix"
                      r"|measure .* failed|no such vector|not found", re.IGNORECASE | re.MULTILINE)


def run_deck(directory, name, text):
    """Runs one deck in the bench's folder and returns what it printed; any failure raises."""
    deck = directory / name
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=directory, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (directory / (deck.stem + ".log")).write_text(output)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode} on {name}, see {deck.stem}.log")
    failure = FAILURES.search(output)
    if failure:
        raise BenchError(f"{name}: {failure.group(0).strip()}, see {deck.stem}.log")
    if not re.search(r"^deck_done\s*$", output, re.MULTILINE):
        raise BenchError(f"{name} stopped before its end, see {deck.stem}.log")
    return output


def rows(output, key, width):
    """Every line that starts with key, as lists of width numbers."""
    found = []
    for line in output.splitlines():
        words = line.split()
        if words and words[0] == key:
            if len(words) != width + 1:
                raise BenchError(f"the line {line.strip()!r} does not hold {width} values")
            try:
                values = [float(word) for word in words[1:]]
            except ValueError:
                raise BenchError(f"the line {line.strip()!r} holds a value that is not a number") from None
            if not all(map(math.isfinite, values)):
                raise BenchError(f"the line {line.strip()!r} holds a value that is not finite")
            found.append(values)
    if not found:
        raise BenchError(f"no line starts with {key}")
    return found


def row(output, key, width):
    found = rows(output, key, width)
    if len(found) != 1:
        raise BenchError(f"{key} is printed {len(found)} times")
    return found[0]


def value(output, key):
    return row(output, key, 1)[0]


def node_values(output, key, nodes):
    """{node: number} from lines 'key node number', one for each node."""
    found = {}
    for line in output.splitlines():
        words = line.split()
        if words[:1] == [key]:
            if len(words) != 3 or words[1] in found:
                raise BenchError(f"the line {line.strip()!r} is not one node and one number")
            try:
                found[words[1]] = float(words[2])
            except ValueError:
                raise BenchError(f"the line {line.strip()!r} holds a value that is not a number") from None
    missing = [node for node in nodes if node not in found]
    if missing:
        raise BenchError(f"no {key} of {', '.join(missing)}")
    return found


def read_spectrum(path):
    """Frequencies and power densities (V^2/Hz) from a wrdata file of one noise density in V/sqrt(Hz)."""
    try:
        columns = wrdata.read_columns(path, ["density"])
    except wrdata.DataError as error:
        raise BenchError(str(error)) from None
    frequency, density = np.array(columns["scale"]), np.array(columns["density"])
    if len(frequency) < 10 or np.any(np.diff(frequency) <= 0) or np.any(density < 0):
        raise BenchError(f"{path} holds fewer than 10 points, frequencies that do not rise or a negative density")
    return frequency, density ** 2


def fit_white_flicker(frequency, density, low, high, poles=None):
    """(white + flicker / f^exponent) / (1 + (f / pole)^2) fitted to a power density between low and high, with
    relative errors weighted alike: the exponent from 0.5 to 1.5 in steps of 0.01 and the pole from a list, white
    and flicker by least squares at each. Without poles the density is taken as flat at the top."""
    frequency, density = np.asarray(frequency), np.asarray(density)
    chosen = (frequency >= low) & (frequency <= high) & (density > 0)
    if chosen.sum() < 4:
        raise BenchError(f"fewer than 4 points of the spectrum lie between {low:g} and {high:g} Hz")
    f, s = frequency[chosen], density[chosen]
    best = None
    for pole in (math.inf,) if poles is None else poles:
        shape = 1 + (f / pole) ** 2
        for exponent in np.round(np.arange(0.5, 1.5001, 0.01), 2):
            matrix = np.column_stack((1 / (s * shape), 1 / (f ** exponent * s * shape)))
            (white, flicker), *_ = np.linalg.lstsq(matrix, np.ones_like(s), rcond=None)
            white, flicker = max(white, 0.0), max(flicker, 0.0)
            error = float(np.sum((matrix @ [white, flicker] - 1) ** 2))
            if best is None or error < best[0]:
                best = (error, float(white), float(flicker), float(exponent), float(pole))
    return best[1:]


def rising(table):
    """Rows up to the first whose level does not rise by at least 1 mV, where the output has stopped."""
    kept = [table[0]]
    for row in table[1:]:
        if row[0] < kept[-1][0] + 1e-3:
            break
        kept.append(row)
    if len(kept) < 2:
        raise BenchError("a table holds fewer than two rising levels")
    return kept


def shifts(vdd, top_margin=0.75):
    """Output levels against vref for the OTA and follower tables: 0.1 V apart to 0.5 V, then 50 mV apart to
    vdd less the margin, which lies past the top of the range at every corner."""
    levels = [-0.05, 0.0, 0.1, 0.2, 0.3, 0.4, 0.5]
    while levels[-1] + 0.05 <= vdd - top_margin + 1e-9:
        levels.append(round(levels[-1] + 0.05, 3))
    return levels


def leak_shifts(vdd, top_margin=0.75):
    levels = [-0.05, 0.0]
    while levels[-1] + 0.2 <= vdd - top_margin + 1e-9:
        levels.append(round(levels[-1] + 0.2, 3))
    return levels


# the bench

def block_parameters(directory, header, netlist, vdd, celsius):
    """Runs the block decks and returns the model's parameters."""
    common = {"HEADER": header, "NETLIST": netlist, "ROOT": ROOT}
    levels = shifts(vdd)

    ota = run_deck(directory, "ota.sp", render("ota.sp", {**common, "SHIFTS": " ".join(map(str, levels))}))
    vref = value(ota, "vref")
    ota_table = rising(rows(ota, "ota_row", 3))
    ota_frequency, ota_density = read_spectrum(directory / "ota_noise.txt")
    ota_white, ota_flicker, ota_exponent, _ = fit_white_flicker(ota_frequency, ota_density, 0.1, 1e6)

    follower_levels = " ".join(f"{vref + shift:.6g}" for shift in levels)
    follower = run_deck(directory, "follower.sp", render("follower.sp", {**common, "LEVELS": follower_levels,
                                                                         "START": f"{vref:.6g}"}))
    follower_table = rows(follower, "follower_row", 3)
    if any(b[0] <= a[0] for a, b in zip(follower_table, follower_table[1:])):
        raise BenchError("the follower's input levels do not rise")
    follower_frequency, follower_density = read_spectrum(directory / "follower_noise.txt")
    follower_white, follower_flicker, follower_exponent, follower_bandwidth = fit_white_flicker(
        follower_frequency, follower_density, 0.1, 1e7, np.logspace(4, 7, 61))

    held = run_deck(directory, "held.sp", render("held.sp", {
        **common, "SHIFTS": " ".join(map(str, leak_shifts(vdd))), "PD": 0, "PD_ABOVE": 0.5e-3, "PD_BELOW": -0.5e-3,
        "H": 0, "VR": 0, "VP": PEDESTAL_16, "VP_ABOVE": PEDESTAL_16 + 0.5e-3, "VP_BELOW": PEDESTAL_16 - 0.5e-3}))
    leak_table = rows(held, "held_row", 5)
    if any(b[0] <= a[0] for a, b in zip(leak_table, leak_table[1:])):
        raise BenchError("the levels of out in the leakage table do not rise")
    conductance = node_values(held, "conductance", ("vpd", "vvp"))
    capacitance = node_values(held, "capacitance", ("vpd", "vh", "vvr", "vvp"))
    coupling_from_out = node_values(held, "coupling", ("vpd", "vh", "vvr", "vvp"))
    feedback = coupling_from_out["vpd"]
    if feedback <= 0:
        raise BenchError(f"held.sp gives {feedback:g} F between out and pd")

    injection = run_deck(directory, "injection.sp", render("injection.sp", {**common, "VREF": vref, "VP": PEDESTAL_16}))
    injection_aux, injection_vp = row(injection, "injection", 2)

    return channel.Parameters(
        feedback=feedback,
        pd_other=capacitance["vpd"] - feedback,
        hold=capacitance["vh"],
        reference=capacitance["vvr"],
        pedestal=capacitance["vvp"],
        coupling_h=coupling_from_out["vh"],
        coupling_vr=coupling_from_out["vvr"],
        coupling_vp=coupling_from_out["vvp"],
        ota_levels=[row[0] for row in ota_table],
        ota_gain=[row[1] for row in ota_table],
        aux_gain=value(ota, "aux_gain"),
        ota_offset=value(ota, "ota_offset"),
        ota_unity=value(ota, "ota_unity"),
        follower_levels=[row[0] for row in follower_table],
        follower_gain=[row[1] for row in follower_table],
        follower_start=follower_table[0][2],
        leak_levels=[row[0] for row in leak_table],
        leak_pd=[row[1] for row in leak_table],
        leak_h=[row[2] for row in leak_table],
        leak_vr=[row[3] for row in leak_table],
        leak_vp=[row[4] for row in leak_table],
        injection_vp=injection_vp,
        injection_aux=injection_aux,
        ota_white=ota_white,
        ota_flicker=ota_flicker,
        ota_exponent=ota_exponent,
        follower_white=follower_white,
        follower_flicker=follower_flicker,
        follower_exponent=follower_exponent,
        follower_bandwidth=follower_bandwidth,
        conductance_pd=conductance["vpd"],
        conductance_vp=conductance["vvp"],
        vref=vref,
        celsius=celsius,
    )


def transistor_frame(directory, header, netlist, vdd):
    """Slopes of the channel output and of the integrator output over the window, from the transistor frame
    (V/s)."""
    pwl = phase_pwl(vdd)
    reset_end = WINDOWS[-1] + sum(phase[5] for phase in PHASES)
    text = render("frame.sp", {"HEADER": header, "NETLIST": netlist, "ROOT": ROOT, "AZ": pwl["az"],
                               "HOLD": pwl["hold"], "RST": pwl["rst"], "TRACK": pwl["track"],
                               "STOP": f"{reset_end + SLOPE_END + 0.1e-3:.6g}", "BEGIN": f"{SLOPE_BEGIN:g}",
                               "END": f"{SLOPE_END:g}"})
    output = run_deck(directory, "frame.sp", text)
    slope, integ_slope, _, _ = row(output, "frame", 4)
    if slope <= 0 or integ_slope <= 0:
        raise BenchError(f"the transistor frame does not ramp up: {slope:g} V/s at the output")
    return slope, integ_slope


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set: the bench runs under signoff sim")
    directory = Path(os.environ["SIGNOFF_DIR"])
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(os.environ[name]).is_file():
            raise BenchError(f"{name} names {os.environ[name]}, which does not exist")
    return (directory, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
            spice_number(os.environ["SIGNOFF_VDD"]), spice_number(os.environ["SIGNOFF_TEMP"]))


def main():
    try:
        directory, header, netlist, vdd, celsius = environment()
        directory.mkdir(parents=True, exist_ok=True)

        parameters = block_parameters(directory, header, netlist, vdd, celsius)
        channel.save(parameters, directory / "parameters.json")
        figures = channel.figures(parameters)
        model_slope = channel.window_slope(parameters, PHOTOCURRENT, SLOPE_BEGIN, SLOPE_END)
        terms = channel.noise_terms(parameters)

        frame_slope, integ_slope = transistor_frame(directory, header, netlist, vdd)
    except (BenchError, channel.ParameterError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"frame_slope_vps = {frame_slope:.6g}")
    print(f"frame_integrator_vps = {integ_slope:.6g}")
    print(f"model_slope_vps = {model_slope:.6g}")
    print(f"slope_diff_pct = {100 * (model_slope / frame_slope - 1):.4g}")
    for name, number in figures.items():
        print(f"{name} = {number:.5g}")
    print(f"feedback_pf = {1e12 * parameters.feedback:.5g}")
    print(f"noise_gain = {channel.noise_gain(parameters):.4g}")
    print(f"follower_gain = {float(channel.follower_gain(parameters, parameters.vref)):.5g}")
    print(f"ota_gain_db = {20 * math.log10(float(channel.ota_gain(parameters, parameters.vref))):.4g}")
    print(f"trim_code = {channel.trim_code(parameters, channel.autozero_residual(parameters))}")
    for name, power in terms.items():
        print(f"noise_{name}_uv = {1e6 * math.sqrt(power):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
