# ----------------------------------------------------------------------------
# test_symbol.py    Pin order of the top cell's xschem symbol
# ----------------------------------------------------------------------------

import re
from pathlib import Path

ROOT = Path(__file__).parent.parent
PIN = re.compile(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{(.*)\}$")


def top_ports():
    text = (ROOT / "circuits" / "lna.spice").read_text()
    match = re.search(r"^\.subckt\s+lna\s+(.*)$", text, re.MULTILINE)
    assert match, "circuits/lna.spice defines no subcircuit lna"
    return match.group(1).split()


def symbol_pins():
    pins = []
    for line in (ROOT / "symbols" / "lna.sym").read_text().splitlines():
        match = PIN.match(line)
        if match:
            attributes = dict(item.split("=", 1) for item in match.group(5).split())
            pins.append((attributes["name"], int(attributes["sim_pinnumber"]), attributes["dir"]))
    return pins


def test_symbol_pins_follow_the_top_cell():
    pins = symbol_pins()
    assert [name for name, _, _ in pins] == top_ports()
    assert [number for _, number, _ in pins] == list(range(1, len(pins) + 1))


def test_symbol_directions():
    directions = {name: direction for name, _, direction in symbol_pins()}
    assert directions["outp"] == directions["outn"] == "out"
    assert directions["vdd"] == directions["vss"] == "inout"
    assert all(directions[name] == "in" for name in ("rfp", "rfn", "vctrl", "iref", "trim0"))
