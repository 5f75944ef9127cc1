import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "build" / "cases"
sys.path.insert(0, str(ROOT))

from model import bench  # noqa: E402


@pytest.fixture(scope="module")
def stub(tmp_path_factory):
    """Parameters that the block decks give on cells of ideal elements with known values."""
    directory = tmp_path_factory.mktemp("stub")
    return bench.block_parameters(directory, str(CASES / "model_stub_header.spice"),
                                  str(CASES / "model_stub_cells.spice"), 1.8, 27.0)


def test_capacitance_of_each_held_node(stub):
    assert stub.feedback == pytest.approx(1e-12, rel=1e-6)
    assert stub.pd_other == pytest.approx(10e-15, rel=1e-3)
    assert stub.hold == pytest.approx(6.026e-12, rel=1e-4)
    assert stub.reference == pytest.approx(6.03e-12, rel=1e-4)
    assert stub.pedestal == pytest.approx(4.019e-12, rel=1e-4)


def test_coupling_from_out_is_positive(stub):
    assert stub.coupling_h == pytest.approx(10e-15, rel=1e-4)
    assert stub.coupling_vr == pytest.approx(20e-15, rel=1e-4)
    assert stub.coupling_vp == pytest.approx(5e-15, rel=1e-4)


def test_leakage_is_taken_into_each_node(stub):
    for column, current in ((stub.leak_pd, 1e-15), (stub.leak_h, 2e-15), (stub.leak_vr, -3e-15),
                            (stub.leak_vp, 4e-15)):
        assert len(column) >= 3
        assert all(value == pytest.approx(current, rel=1e-3) for value in column)
    assert stub.conductance_pd == pytest.approx(1e-12, rel=1e-3)
    assert stub.conductance_vp == pytest.approx(0.5e-12, rel=1e-3)


def test_ota_gains_and_offset_sign(stub):
    assert stub.vref == pytest.approx(0.7)
    assert all(value == pytest.approx(1000, rel=1e-3) for value in stub.ota_gain)
    assert stub.aux_gain == pytest.approx(100, rel=1e-3)
    assert stub.ota_offset == pytest.approx(2e-3 * 1000 / 1001, rel=1e-3)
    assert stub.ota_unity == pytest.approx(1000 / (2 * math.pi * 1e6 * (1.59155e-12 + 0.67e-12)), rel=0.02)


def test_follower_gain_and_start(stub):
    assert all(value == pytest.approx(0.98, rel=1e-4) for value in stub.follower_gain)
    assert stub.follower_start == pytest.approx(0.98 * stub.follower_levels[0], rel=1e-4)


def test_charge_of_the_opening_switches(stub):
    assert stub.injection_aux == pytest.approx(1.8 * 6e-15 / 6.016e-12, rel=2e-3)
    assert stub.injection_vp == pytest.approx(-1.8 * 4e-15 / 4.009e-12, rel=2e-3)
