import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "build" / "cases"


def pytest_sessionstart(session):
    subprocess.run([sys.executable, str(ROOT / "tests" / "cases" / "make_cases.py"), "--out", str(CASES)],
                   check=True, capture_output=True)
