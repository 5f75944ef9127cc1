import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "build" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import cds_noise  # noqa: E402
from wrdata import DataError, read_raw  # noqa: E402


def figures(*args, junctions=CASES / "junctions.raw"):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "cds_noise.py"), *map(str, args), "--junctions", str(junctions)],
                          capture_output=True, text=True)
    values = dict(line.split(" = ") for line in done.stdout.split("\n") if " = " in line)
    return done.returncode, {name: float(value) for name, value in values.items()}


def power(name):
    vectors = read_raw(CASES / name)
    return cds_noise.cds_power(vectors["frequency"], [v * v for v in vectors["onoise_spectrum"]], 0.25)


def test_white_noise_is_doubled_by_two_samples():
    code, values = figures(CASES / "white_noise.raw", "--sample-cap", "1")
    assert code == 0
    c = 2 * math.pi * 0.25
    expected = math.sqrt(1e-14 * (2 * (1e6 - 1e-3) - 2 * (math.sin(c * 1e6) - math.sin(c * 1e-3)) / c))
    assert values["noise_amplifier_uv"] == pytest.approx(1e6 * expected, rel=1e-3)
    assert values["noise_amplifier_uv"] == pytest.approx(141.42, rel=1e-3)


def test_single_pole_gives_pi_times_corner():
    assert power("lowpass_noise.raw") == pytest.approx(math.pi * 1e4 * 1e-14, rel=0.01)


def test_weight_peaks_at_half_the_sample_rate():
    at_peak, at_null = power("band_at_2hz.raw"), power("band_at_4hz.raw")
    assert at_peak == pytest.approx(1e-12 * 0.2 * 3.87, rel=0.02)
    assert at_null < 0.02 * at_peak


def test_blocks_are_listed_from_device_totals_only():
    code, values = figures(CASES / "white_noise.raw", "--sample-cap", "1")
    assert code == 0
    assert values["term_ota_uv"] == pytest.approx(0.6 * values["noise_amplifier_uv"], rel=1e-3)
    assert values["term_follower_uv"] == pytest.approx(0.8 * values["noise_amplifier_uv"], rel=1e-3)
    assert values["term_bias_uv"] == pytest.approx(0.5 * values["noise_amplifier_uv"], rel=1e-3)
    assert values["term_core_uv"] == pytest.approx(0.2 * values["noise_amplifier_uv"], rel=1e-3)


def test_block_names():
    assert cds_noise.block_of("onoise.m.xdut.xcore.xswitches.xs2.msky130_fd_pr__nfet_01v8", "xdut") == "switches"
    assert cds_noise.block_of("onoise_r.xdut.xdac.xr3.rsky130_fd_pr__res_generic_po", "xdut") == "dac"
    assert cds_noise.block_of("onoise_d.xdut.xfollower.xdpw.dsky130_fd_pr__model__parasitic__diode_pw2dn", "xdut") == "follower"
    assert cds_noise.block_of("onoise_d.xdut.xcore.xwell.dsky130_fd_pr__model__parasitic__diode_pw2dn", "xdut") == "core"
    assert cds_noise.block_of("onoise_q.xdut.xbias.xlq.qsky130_fd_pr__pnp_05v5_w3p40l3p40", "xdut") == "bias"
    assert cds_noise.block_of("onoise.m.xother.xbias.xp1.msky130_fd_pr__pfet_01v8", "xdut") == "other"
    assert cds_noise.block_of("onoise.m.xdut.xslice.xcore.xota.x61.msky130_fd_pr__pfet_01v8", "xdut") == "ota"
    assert cds_noise.block_of("onoise.m.xdut.xslice.xbuffer.xba.msky130_fd_pr__pfet_01v8_lvt", "xdut") == "buffer"
    assert cds_noise.block_of("onoise_d.xdut.xslice.xcore.xwell.dsky130_fd_pr__model__parasitic__diode_pw2dn", "xdut") == "core"
    assert cds_noise.block_of("onoise_d.xdut.xslice.xwell.dsky130_fd_pr__model__parasitic__diode_pw2dn", "xdut") == "slice"


def test_junction_terms_have_their_known_values():
    code, values = figures(CASES / "white_noise.raw", "--sample-cap", "1")
    assert code == 0
    # 1 pS on pd integrated on 1 pF for 250 ms at 70 C: 2 k T g T / C^2
    assert values["noise_junction_pd_uv"] == pytest.approx(48.67, rel=0.01)
    # 2 pS on 4 pF with a gain of 3: 9 x 2 (k T / C) (1 - exp(-0.125))
    assert values["noise_junction_vp_uv"] == pytest.approx(50.05, rel=1e-3)
    total = math.sqrt(values["noise_amplifier_uv"] ** 2 + values["noise_ktc_uv"] ** 2
                      + values["noise_junction_pd_uv"] ** 2 + values["noise_junction_vp_uv"] ** 2)
    assert values["noise_uv"] == pytest.approx(total, rel=1e-3)


def test_sampling_term_adds_in_quadrature():
    assert 1e6 * math.sqrt(cds_noise.sampled_ktc(2e-12, 70.0)) == pytest.approx(68.82, rel=1e-3)


@pytest.mark.parametrize("name", ["cut_noise.raw", "garbled.txt", "absent.raw", "ramp_slows.txt"])
def test_bad_input_fails(name):
    code, values = figures(CASES / name)
    assert code != 0
    assert "noise_uv" not in values


@pytest.mark.parametrize("name", ["junctions_negative.raw", "junctions_short.raw", "absent.raw", "garbled.txt"])
def test_bad_junction_file_fails(name):
    code, values = figures(CASES / "white_noise.raw", junctions=CASES / name)
    assert code != 0
    assert "noise_uv" not in values


def test_spectrum_without_input_density_fails():
    code, values = figures(CASES / "lowpass_noise.raw")
    assert code != 0
    assert "noise_uv" not in values


def test_falling_frequencies_and_negative_density_fail():
    with pytest.raises(DataError):
        cds_noise.cds_power([1.0, 0.5], [1.0, 1.0], 0.25)
    with pytest.raises(DataError):
        cds_noise.cds_power([1.0, 2.0], [1.0, -1.0], 0.25)


def test_binary_and_ascii_files_agree():
    assert figures(CASES / "white_noise_binary.raw", "--sample-cap", "1")[1]["noise_amplifier_uv"] == pytest.approx(
        figures(CASES / "white_noise.raw", "--sample-cap", "1")[1]["noise_amplifier_uv"], rel=1e-9)
