import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import plots  # noqa: E402
from wrdata import DataError  # noqa: E402


def test_rising_crossing_of_a_ramp():
    assert plots.crossings([0, 1, 2, 3], [0, 0, 2, 2], 0.5) == [pytest.approx(1.25)]


def test_falling_crossing_is_told_apart():
    time, values = [0, 1, 2, 3, 4], [0, 2, 2, 0, 0]
    assert plots.crossings(time, values, 1.0, rising=True) == [pytest.approx(0.5)]
    assert plots.crossings(time, values, 1.0, rising=False) == [pytest.approx(2.5)]


def test_window_keeps_the_samples_inside():
    waves = {"scale": [0, 1, 2, 3], "out": [5, 6, 7, 8]}
    assert plots.window(waves, 1, 2) == {"scale": [1, 2], "out": [6, 7]}


def test_empty_window_fails():
    with pytest.raises(DataError):
        plots.window({"scale": [0, 1], "out": [0, 1]}, 5, 6)


def test_trim_plot_needs_five_strobes(tmp_path):
    time = [k * 1e-6 for k in range(100)]
    strobe = [1.8 if k % 30 == 10 else 0.0 for k in range(100)]
    waves = {"scale": time, "cmp_clk": strobe, "integ": [0.7] * 100, "h": [0.7] * 100, "code": [0] * 100}
    with pytest.raises(DataError):
        plots.plot_trim(waves, 1.8, tmp_path / "trim.png")


def test_missing_run_fails(tmp_path):
    assert plots.main([str(tmp_path)]) == 1


def test_frame_plot_needs_a_finely_sampled_window(tmp_path):
    time = [k * 1e-6 for k in range(40)]
    waves = {"scale": time, "integ": [0.7] * 40, "out": [0.2] * 40, "vref": [0.7] * 40}
    coarse = {"scale": time, "integ": [0.7] * 40, "h": [0.7] * 40, "rst": [0.0] * 40, "track": [0.0] * 40,
              "az": [1.8 if 10 <= k < 14 else 0.0 for k in range(40)]}
    with pytest.raises(DataError):
        plots.plot_frames(waves, coarse, 1.8, tmp_path / "frames.png")
