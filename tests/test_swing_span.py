import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "build" / "cases"


def span(name, settle="0.1e-3"):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "swing_span.py"), str(CASES / name), "--settle", settle],
                          capture_output=True, text=True)
    values = dict(line.split(" = ") for line in done.stdout.split("\n") if " = " in line)
    return done.returncode, float(values["span_v"]) if "span_v" in values else None


def test_slope_that_falls_ends_the_span():
    assert span("ramp_slows.txt") == (0, pytest.approx(0.49, abs=1e-6))


def test_slope_that_rises_ends_the_span():
    assert span("ramp_speeds.txt") == (0, pytest.approx(0.29, abs=1e-6))


def test_falling_ramp_reads_the_same():
    assert span("ramp_falls.txt") == span("ramp_slows.txt")


def test_whole_run_when_the_slope_never_leaves_the_band():
    assert span("ramp_straight.txt") == (0, pytest.approx(1.09, abs=1e-6))


def test_start_follows_the_end_of_the_reset():
    code, value = span("ramp_early_reset.txt")
    assert code == 0
    assert value < 0.1


@pytest.mark.parametrize("name,settle", [("garbled.txt", "1e-4"), ("absent.txt", "1e-4"), ("ramp_slows.txt", "1.0"),
                                         ("ramp_no_reset.txt", "1e-4")])
def test_bad_input_fails(name, settle):
    assert span(name, settle) == (1, None)
