"""The channel over one frame, from its equations and the parameters of its blocks."""

import json
import math
import sys
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import cds_noise  # noqa: E402

BOLTZMANN = cds_noise.BOLTZMANN


class ParameterError(Exception):
    pass


def _is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


@dataclass(frozen=True)
class Parameters:
    """Block figures at one corner, in SI units.

    Currents are taken into the node, so a positive current raises it. Levels are the integrator output (the OTA
    output, before the follower), at which the tables were simulated, in rising order.
    """

    # capacitance
    feedback: float             # between out and pd (F)
    pd_other: float             # on pd besides the feedback capacitor and the photodiode (F)
    hold: float                 # on h (F)
    reference: float            # on vr (F)
    pedestal: float             # on vp (F)
    coupling_h: float           # from out to h (F)
    coupling_vr: float          # from out to vr (F)
    coupling_vp: float          # from out to vp (F)

    # the OTA, open loop, with its inputs at vref
    ota_levels: tuple
    ota_gain: tuple
    aux_gain: float             # from h to out
    ota_offset: float           # vp - pd that holds out at vref with h = vr (V)
    ota_unity: float            # unity-gain frequency with the integrate load (Hz)

    # the follower
    follower_levels: tuple
    follower_gain: tuple
    follower_start: float       # output at the first level (V)

    # leakage into the held nodes while out sits at each level (A)
    leak_levels: tuple
    leak_pd: tuple
    leak_h: tuple
    leak_vr: tuple
    leak_vp: tuple

    # charge of the switches as they open: vp when Sp opens, and vr - h when Saux and Sr open (V)
    injection_vp: float
    injection_aux: float

    # noise: density = white + flicker / f^exponent (V^2/Hz), the OTA's referred to its input, the follower's at
    # its output
    ota_white: float
    ota_flicker: float
    ota_exponent: float
    follower_white: float
    follower_flicker: float
    follower_exponent: float
    follower_bandwidth: float   # Hz
    conductance_pd: float       # zero-bias conductance on pd (S)
    conductance_vp: float       # zero-bias conductance on vp (S)

    vref: float
    celsius: float
    photodiode: float = 2e-12
    dark: float = 1e-15
    dac_step: float = 0.2e-3
    dac_codes: int = 32
    sample_cap: float = 2e-12
    frame: float = 0.25

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if field.type is tuple:
                if not isinstance(value, (list, tuple)) or len(value) < 2 or not all(
                        _is_number(item) for item in value):
                    raise ParameterError(f"{field.name} needs two or more finite numbers")
                object.__setattr__(self, field.name, tuple(float(item) for item in value))
            elif not _is_number(value):
                raise ParameterError(f"{field.name} must be a finite number, not {value!r}")
        for name in ("feedback", "hold", "reference", "pedestal", "photodiode", "sample_cap", "frame",
                     "ota_unity", "follower_bandwidth", "aux_gain", "dac_step", "ota_exponent", "follower_exponent"):
            if getattr(self, name) <= 0:
                raise ParameterError(f"{name} must be positive")
        for name in ("pd_other", "ota_white", "ota_flicker", "follower_white", "follower_flicker",
                     "conductance_pd", "conductance_vp"):
            if getattr(self, name) < 0:
                raise ParameterError(f"{name} cannot be negative")
        for table, columns in (("ota", ("ota_gain",)), ("follower", ("follower_gain",)),
                               ("leak", ("leak_pd", "leak_h", "leak_vr", "leak_vp"))):
            levels = getattr(self, f"{table}_levels")
            if any(b <= a for a, b in zip(levels, levels[1:])):
                raise ParameterError(f"{table}_levels must rise")
            for column in columns:
                if len(getattr(self, column)) != len(levels):
                    raise ParameterError(f"{column} needs one value for each of {table}_levels")
        if self.dac_codes != int(self.dac_codes) or self.dac_codes < 2:
            raise ParameterError("dac_codes must be a whole number of at least 2")
        object.__setattr__(self, "dac_codes", int(self.dac_codes))
        if min(self.ota_gain) < 0 or min(self.follower_gain) <= 0:
            raise ParameterError("the OTA's gain cannot be negative, and the follower's must be positive")


def load(path):
    """Parameters from a JSON file as the model bench writes it."""
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"{path} does not exist")
    try:
        values = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path} is not JSON: {error}") from None
    if not isinstance(values, dict):
        raise ParameterError(f"{path} does not hold a table of parameters")
    known = {field.name for field in fields(Parameters)}
    unknown = sorted(set(values) - known)
    if unknown:
        raise ParameterError(f"{path} has unknown parameters: {', '.join(unknown)}")
    try:
        return Parameters(**values)
    except TypeError as error:
        raise ParameterError(f"{path}: {error}") from None


def save(parameters, path):
    values = {field.name: getattr(parameters, field.name) for field in fields(Parameters)}
    Path(path).write_text(json.dumps(values, indent=1) + "\n")


# gains

def noise_gain(p):
    """Gain from the OTA's input to its output in integrate, 1 + (Cpd + Cin) / Cf."""
    return 1 + (p.photodiode + p.pd_other) / p.feedback


def ota_gain(p, level):
    """Open-loop gain at an output level; above the last simulated level the OTA has none."""
    level = np.asarray(level, dtype=float)
    gain = np.interp(level, p.ota_levels, p.ota_gain)
    return np.where(level > p.ota_levels[-1], 0.0, gain)


def loop_factor(p, level):
    """Share of the ideal ramp that the finite loop gain leaves, 1 / (1 + noise gain / A)."""
    gain = ota_gain(p, level)
    return gain / (gain + noise_gain(p))


def aux_ratio(p):
    """gm of the nulling pair over gm of the main pair, from the gains at vref."""
    return p.aux_gain / float(ota_gain(p, p.vref))


def follower_gain(p, level):
    return np.interp(level, p.follower_levels, p.follower_gain)


def follower_output(p, level):
    """Output of the follower: its start value plus the integral of its gain, which is linear between levels and
    held at its end values outside them."""
    levels = np.asarray(p.follower_levels)
    gains = np.asarray(p.follower_gain)
    level = np.asarray(level, dtype=float)
    inside = np.clip(level, levels[0], levels[-1])
    nodes = np.concatenate(([0.0], np.cumsum(np.diff(levels) * (gains[1:] + gains[:-1]) / 2)))
    index = np.clip(np.searchsorted(levels, inside, side="right") - 1, 0, len(levels) - 2)
    step = inside - levels[index]
    slope = (gains[index + 1] - gains[index]) / (levels[index + 1] - levels[index])
    outside = np.where(level < levels[0], gains[0], gains[-1]) * (level - inside)
    return p.follower_start + nodes[index] + gains[index] * step + slope * step * step / 2 + outside


# drift

def leakage(p, level):
    """Currents into pd, h, vr and vp with out at the level (A)."""
    return tuple(np.interp(level, p.leak_levels, column) for column in (p.leak_pd, p.leak_h, p.leak_vr, p.leak_vp))


def input_drift_rate(p, level, ramp=0.0):
    """Rate at which the held nodes move the OTA's input offset, vp plus the aux pair's share of vr - h (V/s).
    Each node takes its leakage and the share of the ramp of out (V/s) that couples onto it."""
    _, into_h, into_vr, into_vp = leakage(p, level)
    vp = (into_vp + p.coupling_vp * ramp) / p.pedestal
    vr = (into_vr + p.coupling_vr * ramp) / p.reference
    h = (into_h + p.coupling_h * ramp) / p.hold
    return vp + aux_ratio(p) * (vr - h)


def ramp_rate(p, current, level):
    """dv/dt of the integrator output: the current leaves pd, leakage into pd enters it, and the input drift
    reaches the output with the noise gain. The drift holds a share of the ramp itself, so the rate is solved
    for rather than iterated."""
    into_pd = leakage(p, level)[0]
    factor = loop_factor(p, level)
    static = (current - into_pd) / p.feedback + noise_gain(p) * input_drift_rate(p, level)
    coupled = noise_gain(p) * (input_drift_rate(p, level, 1.0) - input_drift_rate(p, level))
    return factor * static / (1 - factor * coupled)


def frame(p, photocurrent, duration=None, steps=2000, dark=True):
    """Times, integrator output and channel output over one frame, from vref.

    The ramp rate depends on the level alone, so it is tabulated once on a fine grid of levels and RK4 steps
    through the table.
    """
    duration = p.frame if duration is None else duration
    current = photocurrent + (p.dark if dark else 0.0)
    if duration <= 0 or steps < 1:
        raise ParameterError("a frame needs a positive duration and at least one step")
    level = p.vref
    tables = p.ota_levels + p.follower_levels + p.leak_levels
    grid = np.linspace(min(min(tables), level) - 0.2, max(max(tables), level) + 0.05, 8001)
    rates = ramp_rate(p, current, grid)
    step = duration / steps
    times = np.linspace(0.0, duration, steps + 1)
    levels = np.empty(steps + 1)
    levels[0] = level
    for index in range(steps):
        k1 = np.interp(level, grid, rates)
        k2 = np.interp(level + step * k1 / 2, grid, rates)
        k3 = np.interp(level + step * k2 / 2, grid, rates)
        k4 = np.interp(level + step * k3, grid, rates)
        level = level + step * (k1 + 2 * k2 + 2 * k3 + k4) / 6
        levels[index + 1] = level
    return times, levels, follower_output(p, levels)


def window_slope(p, current, begin, end, steps=2000):
    """Slope of the channel output between two times after the reset (V/s)."""
    if not 0 <= begin < end:
        raise ParameterError("the window must start at or after the reset and end after it starts")
    times, _, output = frame(p, current, end, steps)
    return float((np.interp(end, times, output) - np.interp(begin, times, output)) / (end - begin))


def gain(p, current=2e-12, steps=2000):
    """Channel output change over the frame over its length (V/s)."""
    _, _, output = frame(p, current, steps=steps)
    return float((output[-1] - output[0]) / p.frame)


def slope_error(p, current=2e-12, steps=2000):
    """Gain over the frame against current / C, as a fraction."""
    return gain(p, current, steps) * p.feedback / current - 1


def drift(p, steps=2000):
    """Output change over a frame from the leakage alone, with neither photocurrent nor dark current (V)."""
    _, _, output = frame(p, 0.0, steps=steps, dark=False)
    return float(output[-1] - output[0])


# offset

def autozero_residual(p):
    """Input offset after auto-zero, pd - vref: the main pair's offset over the aux loop gain, plus the charge that
    Saux, Sr and Sp leave as they open (V). The loop holds pd at vp less the offset that auto-zero leaves."""
    return -p.ota_offset / (1 + p.aux_gain) + p.injection_vp + aux_ratio(p) * p.injection_aux


def pedestal(p, code):
    return (code - (p.dac_codes - 1) / 2) * p.dac_step


def trim_code(p, residual):
    """Successive search, most significant bit first: a bit stays set unless the offset with its pedestal is
    above zero."""
    code = 0
    bit = p.dac_codes // 2
    while bit:
        if residual + pedestal(p, code | bit) <= 0:
            code |= bit
        bit //= 2
    return code


def trimmed_offset(p, residual=None):
    residual = autozero_residual(p) if residual is None else residual
    return residual + pedestal(p, trim_code(p, residual))


def offset_drift(p, photocurrent=0.0, duration=None, steps=2000):
    """Change of the input offset over a frame from the droop of vp, h and vr (V)."""
    times, levels, _ = frame(p, photocurrent, duration, steps)
    rates = input_drift_rate(p, levels, np.gradient(levels, times))
    return float(np.sum((rates[1:] + rates[:-1]) / 2 * np.diff(times)))


def offset(p):
    """Input offset at the end of a dark frame after the trim (V)."""
    return trimmed_offset(p) + offset_drift(p)


# noise

def cds_power(frequency, density, period):
    """Integral of density x 4 sin^2(pi f T), with density linear between the frequencies (V^2), as the noise
    bench takes it."""
    try:
        return cds_noise.cds_power([float(f) for f in frequency], [float(s) for s in density], period)
    except cds_noise.DataError as error:
        raise ParameterError(str(error)) from None


def cds_white(density, bandwidth, period):
    """White density through one pole, under the double-sampling weight (V^2)."""
    return density * math.pi * bandwidth * (1 - math.exp(-2 * math.pi * bandwidth * period))


def cds_flicker(coefficient, bandwidth, period, exponent=1.0, per_decade=200):
    """coefficient / f^exponent through one pole, under the double-sampling weight (V^2)."""
    if coefficient == 0:
        return 0.0
    if not 0 < exponent < 2:
        raise ParameterError("a flicker exponent must lie between 0 and 2")
    low, high = 1e-4 / period, 1e3 * bandwidth
    frequency = np.logspace(math.log10(low), math.log10(high), int(per_decade * math.log10(high / low)) + 1)
    density = coefficient / frequency ** exponent / (1 + (frequency / bandwidth) ** 2)
    return cds_power(frequency, density, period)


def noise_terms(p):
    """Output noise powers after double sampling, term by term, with the output at vref (V^2)."""
    kt = BOLTZMANN * (p.celsius + 273.15)
    to_output = float(follower_gain(p, p.vref))
    closed_loop = p.ota_unity / noise_gain(p)
    ota = (noise_gain(p) * to_output) ** 2 * (cds_white(p.ota_white, closed_loop, p.frame)
                                              + cds_flicker(p.ota_flicker, closed_loop, p.frame, p.ota_exponent))
    follower = (cds_white(p.follower_white, p.follower_bandwidth, p.frame)
                + cds_flicker(p.follower_flicker, p.follower_bandwidth, p.frame, p.follower_exponent))
    sampling = cds_noise.sampled_ktc(p.sample_cap, p.celsius)
    # shot noise of the diffusion on pd is integrated on Cf; on vp it lets the held sample relax towards tap
    on_pd = 2 * kt * p.conductance_pd * p.frame / p.feedback ** 2 * to_output ** 2
    on_vp = (noise_gain(p) * to_output) ** 2 * cds_noise.relaxed_ktc(p.pedestal, p.conductance_vp, p.frame, p.celsius)
    return {"ota": ota, "follower": follower, "ktc": sampling, "junction_pd": on_pd, "junction_vp": on_vp}


def noise(p):
    """Output noise after double sampling (V rms)."""
    return math.sqrt(sum(noise_terms(p).values()))


def figures(p):
    """The model's figures over a full frame, in the units that the bench prints."""
    return {
        "gain_vps": gain(p),
        "slope_error_pct": 100 * slope_error(p),
        "drift_mv": 1e3 * drift(p),
        "offset_mv": 1e3 * offset(p),
        "noise_uv": 1e6 * noise(p),
    }
