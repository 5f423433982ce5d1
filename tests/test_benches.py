import re
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
SIZE = re.compile(r"\b(w|l|ng)=(\S+)")


def sizes(line):
    return {key: round(float(value.rstrip("u")) * (1e-6 if value.endswith("u") else 1), 12) for key, value in SIZE.findall(line)}


def subcircuit(text, name):
    found = re.search(rf"(?ms)^\.subckt {name}\b.*?^\.ends", text)
    assert found, f"no subcircuit {name}"
    return found.group(0).splitlines()


def first(lines, pattern):
    matches = [line for line in lines if re.search(pattern, line)]
    assert matches, pattern
    return sizes(matches[0])


def test_held_switch_follows_the_mixer():
    mixer_netlist = ROOT / "build" / "mixer.spice"
    if not mixer_netlist.is_file():
        pytest.fail("build/mixer.spice is missing: run make netlists first")
    mixer = subcircuit(mixer_netlist.read_text(), "mixer")
    held = subcircuit((ROOT / "benches" / "sources.spice").read_text(), "held_switch")
    assert first(held, r"sg13_lv_nmos") == first(mixer, r"^XM1 .*sg13_lv_nmos")
    assert first(held, r"^xcouple ") == first(mixer, r"^XC1 .*cap_cmim")
    assert first(held, r"^xgate_capacitor ") == first(mixer, r"^XC4 .*cap_cmim")
    assert first(held, r"^xgate_resistor ") == first(mixer, r"^XR1 .*rppd")
