#!/usr/bin/env python3
"""Output span over which the ramp's slope, taken in 10 mV steps, stays within a band of its first step."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from wrdata import DataError, read_columns  # noqa: E402


def crossing_times(time, volts, levels):
    """The first time the waveform reaches each level, in order, stopping at the first level never reached."""
    found, index = [], 1
    for level in levels:
        while index < len(time) and not (min(volts[index - 1], volts[index]) - 1e-12 <= level <= max(volts[index - 1], volts[index]) + 1e-12):
            index += 1
        if index == len(time):
            break
        v0, v1 = volts[index - 1], volts[index]
        share = 0.0 if v1 == v0 else (level - v0) / (v1 - v0)
        found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def span(time, volts, start, step=0.01, band=0.02):
    """Excursion from the level at start over which every step's slope is within band of the first step's."""
    if any(b <= a for a, b in zip(time, time[1:])):
        raise DataError("time must rise")
    if not time[0] <= start < time[-1]:
        raise DataError(f"the start {start:g} s lies outside the run")
    first = next(index for index, moment in enumerate(time) if moment >= start)
    time, volts = time[first:], volts[first:]
    direction = 1 if volts[-1] >= volts[0] else -1
    count = int(abs(volts[-1] - volts[0]) / step + 1e-9)
    levels = [volts[0] + direction * step * (number + 1) for number in range(count)]
    times = crossing_times(time, volts, levels)
    if len(times) < 2:
        raise DataError("the ramp covers fewer than two steps")

    slopes = [step / (later - earlier) for earlier, later in zip([time[0], *times], times)]
    reference = slopes[0]
    steps = len(slopes)
    for count, slope in enumerate(slopes):
        if abs(slope / reference - 1) > band:
            steps = count
            break
    return steps * step


def reset_end(time, rst):
    """Time of the last fall of rst through half its highest level."""
    half = max(rst) / 2
    falls = [time[index - 1] + (rst[index - 1] - half) / (rst[index - 1] - rst[index]) * (time[index] - time[index - 1])
             for index in range(1, len(time)) if rst[index - 1] >= half > rst[index]]
    if not falls:
        raise DataError("rst never falls")
    return falls[-1]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waveform", help="wrdata file of the output voltage and rst against time")
    parser.add_argument("--settle", type=float, required=True, help="time from the end of the reset to the first step (s)")
    parser.add_argument("--step", type=float, default=0.01, help="step height (V)")
    parser.add_argument("--band", type=float, default=0.02, help="allowed slope change as a fraction")
    args = parser.parse_args(argv)
    try:
        columns = read_columns(args.waveform, ["out", "rst"])
        start = reset_end(columns["scale"], columns["rst"]) + args.settle
        value = span(columns["scale"], columns["out"], start, args.step, args.band)
    except DataError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"span_v = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
