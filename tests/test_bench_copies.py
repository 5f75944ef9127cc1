import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def elements(path, name):
    """The element lines of one subcircuit, without comments, in lower case."""
    text = path.read_text()
    body = re.search(rf"(?ms)^\.subckt {name} .*?$(.*?)^\.ends", text)[1]
    lines = [re.sub(r"\s+\$\s.*$", "", line).strip().lower() for line in body.split("\n")]
    return sorted(line for line in lines if line and not line.startswith("*"))


def test_opened_channel_is_the_channel_with_its_ota_output_apart():
    core = elements(ROOT / "cells" / "core.spice", "core")
    ports = dict(zip("vdd vss pd out tap vref h az hold rst track ib".split(),
                     "vdd vss pd integ tap vref h az hold rst track ib_ota".split()))
    renamed = [" ".join(ports.get(word, word) for word in line.split()) for line in core]
    renamed = [line.replace(" integ ib_ota ota", " ota_out ib_ota ota") for line in renamed]
    slice_ = [line.replace("xcore.", "") for line in elements(ROOT / "cells" / "slice.spice", "slice")
              if not line.startswith("xcore ")]
    channel = [line for line in elements(ROOT / "cells" / "channel.spice", "channel") if not line.startswith("xslice ")]
    opened = elements(ROOT / "benches" / "stability.sp", "opened_channel")
    assert opened == sorted(renamed + slice_ + channel)


def test_held_deck_has_the_junctions_and_wire_estimates_that_the_slice_puts_around_the_core():
    ports = {"vss": "0", "integ": "out"}
    around = sorted(" ".join(ports.get(word, word) for word in line.split()[1:])
                    for line in elements(ROOT / "cells" / "slice.spice", "slice")
                    if line.startswith(("xwell", "xdeep"))
                    or line.split()[1] in ("pd", "integ", "h", "xcore.vr", "xcore.vp"))
    deck = (ROOT / "model" / "decks" / "held.sp").read_text().lower()
    copied = sorted(line.split(None, 1)[1].strip() for line in deck.split("\n")
                    if line.startswith(("xwell", "xdeep", "cwire")))
    assert len(around) == 9
    assert copied == around


def test_feedback_capacitor_copy_in_the_channel_bench_is_a_switches_cell_in_integrate():
    bench = (ROOT / "benches" / "channel.sp").read_text().lower()
    nodes = re.search(r"(?m)^xcopy (.*)$", bench)[1].split()
    assert nodes[-1] == "switches" and len(nodes) == 14
    assert nodes[2:4] == ["copy_out", "copy_pd"]
    assert nodes[9:13] == ["0", "0", "0", "0"]
    assert re.search(r"(?m)^vcopy_out copy_out 0 pwl", bench) and re.search(r"(?m)^vcopy_pd copy_pd 0 ", bench)


def test_junction_probes_in_the_noise_bench_match_the_diffusions_on_pd_and_vp():
    switches = {line.split()[0]: line for line in elements(ROOT / "cells" / "switches.spice", "switches")}
    bench = (ROOT / "benches" / "noise.sp").read_text().lower()
    for device, node, probe in (("xs2", "pd", "xjpd"), ("xsp", "vp", "xjvp")):
        words = switches[device].split()
        side = {words[1]: "d", words[3]: "s"}[node]
        size = dict(word.split("=") for word in words[6:])
        line = re.search(rf"(?m)^{probe} (.*)$", bench)[1].split()
        assert line[4] == words[5]
        probed = dict(word.split("=") for word in line[5:])
        assert probed["w"] == size["w"] and probed["l"] == size["l"]
        for key in ("a", "p"):
            assert probed[key + "d"] == probed[key + "s"] == size[key + side]


def test_sr_and_sp_copies_in_the_vref_benches_match_the_switches():
    switches = {line.split()[0]: line.split() for line in elements(ROOT / "cells" / "switches.spice", "switches")}
    for bench, copies in (("vref.sp", {"xsr1": "xsrn1", "xsr2": "xsrn2", "xsrm": "xsrm", "xsp": "xsp"}),
                          ("startup.sp", {"xsr1_fast": "xsrn1", "xsr2_fast": "xsrn2", "xsr1_slow": "xsrn1",
                                          "xsr2_slow": "xsrn2", "xsp_fast": "xsp", "xsp_slow": "xsp"}),
                          ("quad_startup.sp", {"xsr1": "xsrn1", "xsr2": "xsrn2", "xsp": "xsp"})):
        text = (ROOT / "benches" / bench).read_text().lower()
        for copy, device in copies.items():
            line = re.search(rf"(?m)^{copy} (.*)$", text)[1].split()
            assert line[4:7] == switches[device][5:8], (bench, copy)
