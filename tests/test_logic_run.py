import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "build" / "cases"


def run(case, *arguments):
    done = subprocess.run(["sh", str(CASES / case / "tb" / "run.sh"), *arguments], capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in done.stdout.split("\n") if " = " in line)
    return done.returncode, figures


def test_clean_logic_prints_both_figures_at_zero():
    assert run("logic_clean") == (0, {"failures": "0", "unknown_outputs": "0"})


def test_four_channels_print_both_figures_at_zero():
    assert run("logic_clean", "4") == (0, {"failures": "0", "unknown_outputs": "0"})


def test_four_channels_catch_a_shared_decision():
    assert run("logic_shared_decision") == (0, {"failures": "0", "unknown_outputs": "0"})
    returncode, figures = run("logic_shared_decision", "4")
    assert returncode == 0 and int(figures["failures"]) > 0 and figures["unknown_outputs"] == "0"


def test_bad_channel_count_fails():
    for count in ("0", "four", "-1"):
        assert run("logic_clean", count) == (1, {})


def test_compile_error_fails():
    assert run("logic_syntax_error")[0] != 0


def test_missing_figure_fails():
    returncode, figures = run("logic_no_figure")
    assert returncode != 0 and "unknown_outputs" not in figures
    returncode, figures = run("logic_no_failures")
    assert returncode != 0 and "failures" not in figures


def test_simulator_error_fails():
    assert run("logic_fatal")[0] != 0
