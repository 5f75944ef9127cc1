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
    renamed = [line.replace(" integ ib_ota ota", " ota_out ib_ota ota").replace("cwire_out integ", "cwire_out integ")
               for line in renamed]
    channel = [line for line in elements(ROOT / "cells" / "channel.spice", "channel") if not line.startswith("xcore ")]
    opened = elements(ROOT / "benches" / "stability.sp", "opened_channel")
    assert opened == sorted(renamed + channel)


def test_channel_bench_takes_its_capacitance_from_a_switches_cell():
    bench = (ROOT / "benches" / "channel.sp").read_text().lower()
    assert re.search(r"(?m)^xcopy( \S+){13} switches$", bench)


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
