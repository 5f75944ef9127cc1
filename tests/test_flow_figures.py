import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "build" / "cases"


def figures(timing="timing_slow_worse.txt", drc="drc_clean.rpt", log="route_clean.log"):
    done = subprocess.run([sys.executable, str(ROOT / "flow" / "figures.py"), "--timing", str(CASES / timing),
                           "--drc", str(CASES / drc), "--route-log", str(CASES / log)], capture_output=True, text=True)
    values = dict(line.split(" = ") for line in done.stdout.split("\n") if " = " in line)
    return done.returncode, {name: float(value) for name, value in values.items()}


def test_worst_of_both_corners():
    code, values = figures()
    assert code == 0
    assert values["setup_slack_ns"] == pytest.approx(8.451, abs=1e-3)
    assert values["hold_slack_ns"] == pytest.approx(0.148, abs=1e-3)
    assert values["setup_slack_fast_ns"] == pytest.approx(9.377, abs=1e-3)
    assert values["hold_slack_slow_ns"] == pytest.approx(0.604, abs=1e-3)
    assert values["route_violations"] == 0
    assert values["cells"] == 200
    assert values["cell_area_um2"] == pytest.approx(2500.0)


def test_corners_swapped_give_the_same_worst():
    code, values = figures("timing_fast_worse.txt")
    assert code == 0
    assert values["setup_slack_ns"] == pytest.approx(8.451, abs=1e-3)
    assert values["hold_slack_ns"] == pytest.approx(0.148, abs=1e-3)
    assert values["setup_slack_slow_ns"] == pytest.approx(9.377, abs=1e-3)


def test_negative_slack_keeps_its_sign():
    code, values = figures("timing_negative.txt")
    assert code == 0
    assert values["setup_slack_ns"] == pytest.approx(-2.5, abs=1e-3)
    assert values["hold_slack_ns"] == pytest.approx(-0.04, abs=1e-3)


def test_violations_are_counted_from_the_report():
    code, values = figures(drc="drc_three.rpt", log="route_three.log")
    assert code == 0
    assert values["route_violations"] == 3


@pytest.mark.parametrize("timing,drc,log", [
    ("timing_no_fast_hold.txt", "drc_clean.rpt", "route_clean.log"),
    ("timing_unconstrained.txt", "drc_clean.rpt", "route_clean.log"),
    ("timing_problems.txt", "drc_clean.rpt", "route_clean.log"),
    ("timing_garbled.txt", "drc_clean.rpt", "route_clean.log"),
    ("absent.txt", "drc_clean.rpt", "route_clean.log"),
    ("timing_slow_worse.txt", "drc_garbled.rpt", "route_clean.log"),
    ("timing_slow_worse.txt", "absent.rpt", "route_clean.log"),
    ("timing_slow_worse.txt", "drc_three.rpt", "route_clean.log"),
    ("timing_slow_worse.txt", "drc_clean.rpt", "route_three.log"),
    ("timing_slow_worse.txt", "drc_clean.rpt", "route_unfinished.log"),
    ("timing_slow_worse.txt", "drc_clean.rpt", "absent.log"),
])
def test_bad_input_fails(timing, drc, log):
    assert figures(timing, drc, log) == (1, {})
