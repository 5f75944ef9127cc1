import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def ports(name):
    text = (ROOT / "cells" / f"{name}.spice").read_text()
    return re.search(rf"(?m)^\.subckt {name} (.*)$", text)[1].split()


def instances(cell, kind):
    """Each instance of kind in cell, as a map from the kind's ports to the nets they meet."""
    text = (ROOT / "cells" / f"{cell}.spice").read_text()
    text = re.sub(r"\n\+", " ", text)
    found = []
    for line in text.split("\n"):
        words = line.split()
        if words and words[0].lower().startswith("x") and words[-1] == kind:
            found.append(dict(zip(ports(kind), words[1:-1])))
    return found


def test_spare_references_of_the_channel_carry_no_current():
    (bias,) = instances("channel", "bias")
    for k in (1, 2, 3):
        assert bias[f"ib{k}"] == "vss", "an ib output is an nfet sink, so a spare one sits on vss"
        assert bias[f"idac{k}"] == "vdd", "an idac output is a pfet source, so a spare one sits on vdd"
    (slice_,) = instances("channel", "slice")
    assert slice_["ib"] == bias["ib0"] and slice_["idac"] == bias["idac0"]


def test_each_slice_of_the_quad_has_references_of_its_own():
    (bias,) = instances("quad", "bias")
    slices = instances("quad", "slice")
    assert len(slices) == 4
    assert [s["ib"] for s in slices] == [bias[f"ib{k}"] for k in range(4)]
    assert [s["idac"] for s in slices] == [bias[f"idac{k}"] for k in range(4)]
    assert len({s["ib"] for s in slices} | {s["idac"] for s in slices}) == 8
    assert {s["vref_raw"] for s in slices} == {bias["vref_raw"]}
