import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "build" / "cases"


def run(case):
    done = subprocess.run(["sh", str(CASES / case / "tb" / "run.sh")], capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in done.stdout.split("\n") if " = " in line)
    return done.returncode, figures


def test_clean_logic_prints_both_figures_at_zero():
    assert run("logic_clean") == (0, {"failures": "0", "unknown_outputs": "0"})


def test_compile_error_fails():
    assert run("logic_syntax_error")[0] != 0


def test_missing_figure_fails():
    returncode, figures = run("logic_no_figure")
    assert returncode != 0 and "unknown_outputs" not in figures
    returncode, figures = run("logic_no_failures")
    assert returncode != 0 and "failures" not in figures


def test_simulator_error_fails():
    assert run("logic_fatal")[0] != 0
