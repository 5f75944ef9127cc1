import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "build" / "cases"


def pytest_sessionstart(session):
    subprocess.run([sys.executable, str(ROOT / "tests" / "cases" / "make_cases.py"), "--out", str(CASES)],
                   check=True, capture_output=True)


@pytest.fixture
def ideal():
    """Model parameters of an ideal channel, written by make_cases.py."""
    sys.path.insert(0, str(ROOT))
    from model import channel

    return channel.load(CASES / "model_ideal.json")
