# ----------------------------------------------------------------------------
# test_wiring.py    Macro wiring on the RF nets from an extracted netlist
# ----------------------------------------------------------------------------

import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from goslna import blocks, spice

BENCHES = Path(__file__).parent.parent / "benches"

STAGE1_PORTS = "g1p g1n s1p s1n d1p d1n cas vb1 vdd vss"
STAGE2_PORTS = "g2p g2n outp outn cas vb2 vdd vss"

# Every RF net carries 1 fF to vss in the macro, so that none is missing,
# besides the pairs that each case sets
FLOOR_LINES = [f"Cf{index} {net} vss 1f" for index, net in enumerate(blocks.RF_NETS)]


def netlist(path, macro, stage1=(), stage2=(), extra=""):
    """A cells.spice with a flat lna_core and the two extracted stages."""
    lines = ["* The cells of bench model",
             ".subckt lna_core rfp rfn outp outn vctrl trim3 trim2 trim1 trim0 iref vdd vss",
             "+ n1p n1n g1p g1n s1p s1n d1p d1n",
             "X0 s1p g1p xstage1_x1p vss sg13_lv_nmos w=1.5u l=0.13u"]
    lines += FLOOR_LINES + list(macro)
    lines += [".ends lna_core", "", f".subckt lna_stage1 {STAGE1_PORTS}"] + list(stage1)
    lines += [".ends lna_stage1", "", f".subckt lna_stage2 {STAGE2_PORTS}"] + list(stage2)
    lines += [".ends lna_stage2", extra]
    path.write_text("\n".join(lines) + "\n")
    return SimpleNamespace(netlist=path, folder=path.parent)


MACRO = ["C1 d1p vss 10f",
         "C2 d1p d1n 3f",
         "C3 d1p xstage1_x1p 4f",
         "C4 cas d1p 2f",
         "C5 g1p s1p 5f",
         "C6 outn outp 1.0e-15",
         "C7 vdd vss 100f",
         "C8 xstage2_x2p outp 1.5f"]
STAGE1 = ["C1 d1p vss 4f",
          "C2 x1p d1p 4f",
          "C3 d1n d1p 1f",
          "C4 g1p s1p 2f"]
STAGE2 = ["C1 outp outn 1f",
          "C2 x2p outp 0.5f"]


def figures_of(case):
    path, figures = blocks.macro_wiring(case)
    return path.read_text(), figures


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_wiring_of_a_known_netlist(tmp_path):
    text, figures = figures_of(netlist(tmp_path / "cells.spice", MACRO, STAGE1, STAGE2))

    # d1p: 1 fF floor, 10 less the cell's 4 to vss, 2 to cas, and its own
    # node x1p fully held by the cell, then 3 less 1 to d1n
    assert figures["wiring_d1p_ff"] == pytest.approx(1 + 6 + 2 + 2)
    assert figures["wiring_d1n_ff"] == pytest.approx(1 + 2)
    assert figures["wiring_g1p_ff"] == pytest.approx(1 + 3)
    # outp: the coupling to outn is the cell's own, and x2p of stage 2 is
    # xstage2_x2p in the macro, of which 1 fF is wiring to ground
    assert figures["wiring_outp_ff"] == pytest.approx(1 + 1)
    assert figures["wiring_outn_ff"] == pytest.approx(1)
    assert figures["wiring_rfp_ff"] == pytest.approx(1)

    elements = {words[0]: (words[1], words[2], float(words[3]))
                for words in (line.split() for line in text.splitlines())
                if words and words[0].startswith("C")}
    assert elements["Cd1p"] == ("d1p", "vss", pytest.approx(9e-15))
    assert elements["Cd1n_d1p"] == ("d1n", "d1p", pytest.approx(2e-15))
    assert elements["Cg1p_s1p"] == ("g1p", "s1p", pytest.approx(3e-15))
    assert elements["Coutp"] == ("outp", "vss", pytest.approx(2e-15))
    assert "Coutn_outp" not in elements


def test_wiring_deck_ports_are_the_rf_nets_then_ground(tmp_path):
    text, _ = figures_of(netlist(tmp_path / "cells.spice", MACRO, STAGE1, STAGE2))
    header = next(line for line in text.splitlines() if line.startswith(".subckt"))
    assert header.split()[1:] == ["lna_wiring"] + list(blocks.RF_NETS) + ["vss"]
    assert (tmp_path / blocks.WIRING_FILE).read_text() == text


def test_coupling_between_halves_is_kept_apart_from_ground():
    macro = {("d1n", "d1p"): 5e-15, ("d1p", "vss"): 7e-15, ("d1n", "vss"): 3e-15}
    coupling, ground = blocks.wiring(macro, [{("d1n", "d1p"): 1e-15}], ("d1p", "d1n"))
    assert coupling == {("d1n", "d1p"): pytest.approx(4e-15)}
    assert ground == {"d1p": pytest.approx(7e-15), "d1n": pytest.approx(3e-15)}


def test_residual_to_any_other_net_goes_to_ground():
    macro = {("cas", "g2p"): 2e-15, ("g2p", "xstage2_x2p"): 1e-15, ("g2p", "vb2"): 0.5e-15}
    coupling, ground = blocks.wiring(macro, [], ("g2p",))
    assert coupling == {}
    assert ground["g2p"] == pytest.approx(3.5e-15)


def test_cell_ports_take_the_nets_that_they_connect_to():
    pairs = {("a", "b"): 2e-15, ("a", "x"): 1e-15, ("b", "b"): 9e-15}
    renamed = blocks.cell_in_macro(pairs, ["a", "b"], "xstage1", ["d1p", "vss"])
    assert renamed == {("d1p", "vss"): 2e-15, ("d1p", "xstage1_x"): 1e-15}


def test_two_ports_on_one_net_hold_no_wiring():
    renamed = blocks.cell_in_macro({("a", "b"): 2e-15}, ["a", "b"], "xstage2", ["vdd", "vdd"])
    assert renamed == {}


def test_real_schematic_places_both_stages():
    instances = blocks.stage_instances()
    assert instances["lna_stage1"] == ("xstage1", STAGE1_PORTS.split())
    assert instances["lna_stage2"] == ("xstage2", STAGE2_PORTS.split())


@pytest.mark.parametrize("bench", ["model_ladder", "model_stage1", "model_stage2"])
def test_wired_benches_connect_every_port(bench):
    lines = [line.split() for line in (BENCHES / f"{bench}.sp").read_text().splitlines()]
    instances = [words for words in lines if words and words[-1] == blocks.WIRING_CELL]
    assert len(instances) == 1
    assert len(instances[0]) == 1 + len(blocks.RF_NETS) + 1 + 1


# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------

def test_missing_stage_subcircuit_fails(tmp_path):
    case = netlist(tmp_path / "cells.spice", MACRO, STAGE1, STAGE2)
    case.netlist.write_text(re.sub(r"\.subckt lna_stage2.*?\.ends lna_stage2", "",
                                   case.netlist.read_text(), flags=re.DOTALL))
    with pytest.raises(spice.SpiceError, match="lna_stage2"):
        blocks.macro_wiring(case)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        blocks.macro_wiring(SimpleNamespace(netlist=tmp_path / "cells.spice", folder=tmp_path))


@pytest.mark.parametrize("line", ["C9 d1p vss 1.2x", "C9 d1p vss", "C9 d1p vss 1f 2f",
                                  "C9 d1p vss f"])
def test_unreadable_capacitor_fails(tmp_path, line):
    case = netlist(tmp_path / "cells.spice", MACRO + [line], STAGE1, STAGE2)
    with pytest.raises(spice.SpiceError):
        blocks.macro_wiring(case)


def test_stage_net_missing_from_the_macro_fails(tmp_path):
    case = netlist(tmp_path / "cells.spice", MACRO, STAGE1 + ["C5 x9 d1p 1f"], STAGE2)
    with pytest.raises(blocks.BlockError, match="xstage1_x9"):
        blocks.macro_wiring(case)


def test_rf_net_missing_from_the_macro_fails():
    macro = {("d1p", "vss"): 1e-15}
    with pytest.raises(blocks.BlockError, match="d1n"):
        blocks.wiring(macro, [], ("d1p", "d1n"))


def test_cell_holding_more_than_the_macro_fails():
    macro = {("d1p", "vss"): 1e-15, ("d1n", "vss"): 1e-15}
    with pytest.raises(blocks.BlockError, match="d1p"):
        blocks.wiring(macro, [{("d1p", "vss"): 3e-15}], ("d1p", "d1n"))


def test_subcircuit_defined_twice_differently_fails(tmp_path):
    extra = f".subckt lna_stage2 {STAGE2_PORTS}\nC1 outp outn 2f\n.ends lna_stage2\n"
    case = netlist(tmp_path / "cells.spice", MACRO, STAGE1, STAGE2, extra)
    with pytest.raises(spice.SpiceError, match="twice"):
        blocks.macro_wiring(case)


def test_subcircuit_defined_twice_alike_is_read(tmp_path):
    extra = f".subckt lna_stage2 {STAGE2_PORTS}\n" + "\n".join(STAGE2) + "\n.ends lna_stage2\n"
    case = netlist(tmp_path / "cells.spice", MACRO, STAGE1, STAGE2, extra)
    _, figures = blocks.macro_wiring(case)
    assert figures["wiring_outp_ff"] == pytest.approx(2)


# ----------------------------------------------------------------------------
# Netlist reading
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("raw, value", [("1.5e-15", 1.5e-15), ("2.5f", 2.5e-15), ("3p", 3e-12),
                                        ("4meg", 4e6), ("-2m", -2e-3), (".5u", 0.5e-6)])
def test_spice_numbers(raw, value):
    assert spice.spice_number(raw) == pytest.approx(value)


@pytest.mark.parametrize("raw", ["", "1.2.3", "f", "1e", "2ff", "nan"])
def test_garbled_spice_number_fails(raw):
    with pytest.raises(spice.SpiceError):
        spice.spice_number(raw)


def test_parallel_capacitors_add_in_either_order():
    pairs = spice.capacitances(["c1 a b 1f", "c2 b a 2f", "x1 a b cap_cmim w=1u l=1u", "r1 a b 1k"])
    assert pairs == {("a", "b"): pytest.approx(3e-15)}


def test_subcircuit_without_ends_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt lna_stage1 a b\nC1 a b 1f\n")
    with pytest.raises(spice.SpiceError, match="no .ends"):
        spice.subcircuits(path, ["lna_stage1"])
