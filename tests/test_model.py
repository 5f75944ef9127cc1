import json
import math
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "build" / "cases"
EULER_GAMMA = 0.5772156649015329
sys.path.insert(0, str(ROOT))

from model import channel  # noqa: E402
from model.channel import ParameterError  # noqa: E402


def test_noise_gain_counts_the_photodiode_and_the_input(ideal):
    assert channel.noise_gain(ideal) == pytest.approx(3.4)


def test_ideal_gain_is_current_over_c_times_the_follower(ideal):
    assert channel.gain(ideal) == pytest.approx(0.98 * 2.001, rel=1e-6)
    assert channel.slope_error(ideal) == pytest.approx(0.98 * 1.0005 - 1, rel=1e-6)


def test_loop_gain_equal_to_the_noise_gain_halves_the_ramp(ideal):
    p = replace(ideal, ota_gain=(3.4,) * 4)
    assert channel.loop_factor(p, 1.0) == pytest.approx(0.5)
    assert channel.window_slope(p, 2e-12, 1e-3, 5e-3) == pytest.approx(0.5 * 0.98 * 2.001, rel=1e-6)


def test_above_the_gain_table_the_ramp_stops(ideal):
    times, levels, _ = channel.frame(ideal, 100e-12, 20e-3)
    assert levels[-1] == pytest.approx(1.6, abs=1e-3)
    assert levels[len(levels) // 4] == pytest.approx(0.7 + 0.5, abs=1e-4)


def test_leakage_into_pd_pulls_the_output_down(ideal):
    p = replace(ideal, leak_pd=(1e-15,) * 4)
    assert channel.drift(p) == pytest.approx(-0.98 * 1e-15 * 0.25 / 1e-12, rel=1e-6)


def test_leakage_into_vp_reaches_the_output_with_the_noise_gain(ideal):
    p = replace(ideal, leak_vp=(4e-15,) * 4)
    assert channel.drift(p) == pytest.approx(0.98 * 3.4 * 1e-3 * 0.25, rel=1e-6)
    assert channel.offset_drift(p) == pytest.approx(0.25e-3, rel=1e-6)


def test_h_and_vr_act_through_the_aux_ratio_with_opposite_signs(ideal):
    into_h = replace(ideal, leak_h=(6e-15,) * 4)
    into_vr = replace(ideal, leak_vr=(6e-15,) * 4)
    expected = 0.98 * 3.4 * 0.1 * 1e-3 * 0.25
    assert channel.aux_ratio(ideal) == pytest.approx(0.1)
    assert channel.drift(into_h) == pytest.approx(-expected, rel=1e-6)
    assert channel.drift(into_vr) == pytest.approx(expected, rel=1e-6)
    both = replace(ideal, leak_h=(6e-15,) * 4, leak_vr=(6e-15,) * 4)
    assert abs(channel.drift(both)) < 1e-6 * expected


def test_coupling_from_out_to_h_slows_the_ramp(ideal):
    p = replace(ideal, coupling_h=6e-14)
    assert channel.gain(p) == pytest.approx(channel.gain(ideal) / (1 + 3.4 * 0.1 * 0.01), rel=1e-6)


def test_coupling_from_out_to_vp_and_vr_speeds_the_ramp(ideal):
    onto_vp = replace(ideal, coupling_vp=4e-14)
    onto_vr = replace(ideal, coupling_vr=6e-14)
    assert channel.gain(onto_vp) == pytest.approx(channel.gain(ideal) / (1 - 3.4 * 0.01), rel=1e-6)
    assert channel.gain(onto_vr) == pytest.approx(channel.gain(ideal) / (1 - 3.4 * 0.1 * 0.01), rel=1e-6)


def test_window_slope_reads_between_its_own_ends(ideal):
    # the follower's gain rises 0.1 per volt, so the output bends and the window's place matters
    p = replace(ideal, follower_gain=(0.9, 0.93, 0.96, 0.99))

    def output(time):
        rise = 2.001 * time
        return 0.9 * rise + 0.05 * rise * rise

    assert channel.window_slope(p, 2e-12, 0.05, 0.1) == pytest.approx((output(0.1) - output(0.05)) / 0.05, rel=1e-6)


def test_follower_output_integrates_its_gain(ideal):
    p = replace(ideal, follower_gain=(0.9, 0.93, 0.96, 0.99))
    assert channel.follower_output(p, 0.7) == pytest.approx(0.2)
    assert channel.follower_output(p, 1.6) == pytest.approx(0.2 + 0.9 * 0.945)
    assert channel.follower_output(p, 0.85) == pytest.approx(0.2 + 0.15 * 0.9075)
    assert channel.follower_output(p, 0.6) == pytest.approx(0.2 - 0.1 * 0.9)
    assert channel.follower_output(p, 1.7) == pytest.approx(0.2 + 0.9 * 0.945 + 0.1 * 0.99)


def test_trim_leaves_an_offset_below_zero_within_a_step(ideal):
    for residual, code in ((0.05e-3, 15), (-0.05e-3, 15), (0.25e-3, 14), (-0.25e-3, 16), (-2.95e-3, 30)):
        assert channel.trim_code(ideal, residual) == code
        assert -0.2e-3 < channel.trimmed_offset(ideal, residual) <= 0


def test_trim_stops_at_the_ends_of_the_ladder(ideal):
    assert channel.trim_code(ideal, 5e-3) == 0
    assert channel.trimmed_offset(ideal, 5e-3) == pytest.approx(5e-3 - 3.1e-3)
    assert channel.trim_code(ideal, -5e-3) == 31


def test_autozero_residual_terms(ideal):
    p = replace(ideal, ota_offset=10e-3, aux_gain=999.0, ota_gain=(1e4,) * 4, injection_vp=-0.07e-3,
                injection_aux=0.2e-3)
    assert channel.autozero_residual(p) == pytest.approx(-10e-6 - 0.07e-3 + 0.0999 * 0.2e-3)


def test_white_noise_through_one_pole():
    assert channel.cds_white(1e-15, 1e5, 0.25) == pytest.approx(math.pi * 1e5 * 1e-15)
    frequency = np.logspace(-3, 9, 4000)
    numeric = channel.cds_power(frequency, 1e-15 / (1 + (frequency / 1e5) ** 2), 0.25)
    assert numeric == pytest.approx(math.pi * 1e5 * 1e-15, rel=2e-3)
    assert channel.cds_white(1e-15, 1, 0.25) == pytest.approx(math.pi * 1e-15 * (1 - math.exp(-math.pi / 2)))


def test_flicker_noise_grows_with_the_log_of_bandwidth_times_period():
    expected = 2 * 1e-12 * (EULER_GAMMA + math.log(2 * math.pi * 1e5 * 0.25))
    assert channel.cds_flicker(1e-12, 1e5, 0.25) == pytest.approx(expected, rel=1e-3)


def test_kt_c_and_junction_terms(ideal):
    terms = channel.noise_terms(ideal)
    kt = channel.BOLTZMANN * 300.15
    assert terms["ktc"] == pytest.approx(2 * kt / 2e-12)
    assert terms["junction_pd"] == pytest.approx(2 * kt * 1e-14 * 0.25 / 1e-24 * 0.98 ** 2)
    relaxed = 1 - math.exp(-2e-14 * 0.25 / 4e-12)
    assert terms["junction_vp"] == pytest.approx((3.4 * 0.98) ** 2 * 2 * kt / 4e-12 * relaxed)


def test_ota_noise_is_referred_through_the_noise_gain(ideal):
    p = replace(ideal, ota_flicker=0.0)
    bandwidth = 1e6 / 3.4
    expected = (3.4 * 0.98) ** 2 * 1e-15 * math.pi * bandwidth
    assert channel.noise_terms(p)["ota"] == pytest.approx(expected, rel=1e-9)


def test_ota_flicker_is_referred_through_the_noise_gain(ideal):
    p = replace(ideal, ota_white=0.0)
    bandwidth = 1e6 / 3.4
    expected = (3.4 * 0.98) ** 2 * 2 * 1e-11 * (EULER_GAMMA + math.log(2 * math.pi * bandwidth * 0.25))
    assert channel.noise_terms(p)["ota"] == pytest.approx(expected, rel=1e-3)


def test_saved_parameters_load_unchanged(ideal, tmp_path):
    channel.save(ideal, tmp_path / "parameters.json")
    assert channel.load(tmp_path / "parameters.json") == ideal


@pytest.mark.parametrize("name", ["model_missing.json", "model_garbled.json", "model_cut.json", "no_such_file.json"])
def test_a_missing_or_garbled_parameter_file_fails(name):
    with pytest.raises(ParameterError):
        channel.load(CASES / name)


@pytest.mark.parametrize("change", [
    {"hold": -6e-12}, {"feedback": float("nan")}, {"ota_levels": (0.7, 1.0, 0.9, 1.6)}, {"leak_pd": (0.0,) * 3},
    {"follower_gain": (0.98, 0.98, 0.0, 0.98)}, {"vref": True}, {"ota_gain": 5.0}, {"dac_codes": 31.5}])
def test_parameters_out_of_range_fail(change):
    values = json.loads((CASES / "model_ideal.json").read_text())
    values.update(change)
    with pytest.raises(ParameterError):
        channel.Parameters(**values)


def test_unknown_parameter_fails(tmp_path):
    values = json.loads((CASES / "model_ideal.json").read_text())
    values["feedbak"] = 1e-12
    (tmp_path / "parameters.json").write_text(json.dumps(values))
    with pytest.raises(ParameterError):
        channel.load(tmp_path / "parameters.json")
