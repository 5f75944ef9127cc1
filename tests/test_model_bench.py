import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "build" / "cases"
sys.path.insert(0, str(ROOT))

from model import bench  # noqa: E402
from model.bench import BenchError  # noqa: E402


@pytest.mark.parametrize("text, number", [("10f", 1e-14), ("2.5meg", 2.5e6), ("5.92272e-15", 5.92272e-15),
                                          ("22.2", 22.2), ("1.8", 1.8), ("3pF", 3e-12), ("1M", 1e-3)])
def test_spice_numbers(text, number):
    assert bench.spice_number(text) == pytest.approx(number)


@pytest.mark.parametrize("text", ["", "f10", "1..2", "two"])
def test_garbled_spice_number_fails(text):
    with pytest.raises(BenchError):
        bench.spice_number(text)


def test_noise_fit_finds_white_flicker_and_pole():
    frequency, density = bench.read_spectrum(CASES / "spectrum_follower.txt")
    white, flicker, exponent, pole = bench.fit_white_flicker(frequency, density, 0.1, 1e7, np.logspace(4, 7, 61))
    assert white == pytest.approx(4e-15, rel=0.02)
    assert flicker == pytest.approx(1e-11, rel=0.05)
    assert exponent == pytest.approx(0.9)
    assert pole == pytest.approx(3e5, rel=0.06)


def test_noise_fit_without_pole_below_the_corner():
    frequency, density = bench.read_spectrum(CASES / "spectrum_follower.txt")
    white, flicker, exponent, pole = bench.fit_white_flicker(frequency, density, 0.1, 1e4)
    assert pole == math.inf
    assert exponent == pytest.approx(0.9)
    assert white == pytest.approx(4e-15, rel=0.05)


@pytest.mark.parametrize("name", ["spectrum_garbled.txt", "no_such_spectrum.txt"])
def test_garbled_or_missing_spectrum_fails(name):
    with pytest.raises(BenchError):
        bench.read_spectrum(CASES / name)


def test_printed_rows_are_read_and_checked():
    output = "ota_row 0.7 6000 1e-5\nnoise\nota_row 0.8 6500 2e-5\nvref 0.717\n"
    assert bench.rows(output, "ota_row", 3) == [[0.7, 6000, 1e-5], [0.8, 6500, 2e-5]]
    assert bench.value(output, "vref") == pytest.approx(0.717)
    assert bench.row(output + "injection 1e-4 -2e-4\n", "injection", 2) == [1e-4, -2e-4]
    with pytest.raises(BenchError):
        bench.row(output, "ota_row", 3)
    with pytest.raises(BenchError):
        bench.value(output + "vref 0.718\n", "vref")
    for garbled in ("ota_row 0.7 6000\n", "ota_row 0.7 six 1e-5\n", "ota_row 0.7 nan 1e-5\n", "other 1\n"):
        with pytest.raises(BenchError):
            bench.rows(garbled, "ota_row", 3)


def test_node_values_need_every_node():
    output = "coupling vpd 1e-12\ncoupling vh 7e-15\n"
    assert bench.node_values(output, "coupling", ("vpd", "vh")) == {"vpd": 1e-12, "vh": 7e-15}
    with pytest.raises(BenchError):
        bench.node_values(output, "coupling", ("vpd", "vh", "vvp"))
    with pytest.raises(BenchError):
        bench.node_values(output + "coupling vh 8e-15\n", "coupling", ("vpd", "vh"))


def test_table_stops_where_the_output_stops_rising():
    table = [[0.7, 6000], [0.8, 6500], [1.7, 7], [1.7005, 1.5], [1.69, 1.0]]
    assert bench.rising(table) == table[:3]
    with pytest.raises(BenchError):
        bench.rising([[1.0, 5], [1.0, 4]])


def edges(pwl):
    values = [float(word) for word in pwl.split()]
    points = list(zip(values[::2], values[1::2]))
    return [(round(t1 * 1e6, 3), "rise" if v1 > v0 else "fall")
            for (t0, v0), (t1, v1) in zip(points, points[1:]) if v1 != v0]


def test_phases_of_one_window_in_order():
    pwl = bench.phase_pwl(1.8, windows=(100e-6,))
    assert edges(pwl["rst"]) == [(103.005, "fall"), (108.005, "rise"), (110.005, "fall")]
    assert edges(pwl["az"]) == [(103.005, "rise"), (107.005, "fall")]
    assert edges(pwl["hold"]) == [(103.005, "rise"), (107.005, "fall")]
    assert edges(pwl["track"]) == [(108.005, "fall")]
    assert pwl["rst"].split()[1] == "1.8"


def test_a_deck_without_a_value_fails():
    with pytest.raises(BenchError):
        bench.render("frame.sp", {"HEADER": "h.spice"})


def test_level_lists_reach_past_the_top_at_every_supply():
    for vdd in (1.62, 1.8, 1.98):
        levels = bench.shifts(vdd)
        assert levels[:2] == [-0.05, 0.0] and levels[-1] > vdd - 0.8
        assert all(b > a for a, b in zip(levels, levels[1:]))


@pytest.mark.parametrize("body, message", [
    ("v1 a 0 1\nr1 a 0 1k\n.control\nop\necho deck_done\n.endc\n", None),
    (".control\necho deck_done\n.endc\n", "no circuit"),
    ("v1 a 0 1\nx1 a 0 no_such_cell\n.control\nop\necho deck_done\n.endc\n", "unknown subcircuit"),
    ("v1 a 0 1\nr1 a 0 1k\n.control\nop\n.endc\n", "stopped before its end"),
    ("v1 a 0 1\nr1 a 0 1k\n.control\nop\nlet x = v(nothere)\necho deck_done\n.endc\n", "no such vector"),
])
def test_ngspice_failures_raise(tmp_path, body, message):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    text = "test deck\n" + body + ".end\n"
    if message is None:
        assert "deck_done" in bench.run_deck(tmp_path, "case.sp", text)
        return
    with pytest.raises(BenchError):
        bench.run_deck(tmp_path, "case.sp", text)


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main() == 1
    assert "not set" in capsys.readouterr().err
