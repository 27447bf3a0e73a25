# ----------------------------------------------------------------------------
# test_noise_budget.py    Output noise by device group
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import pytest

from goslna import noise_budget

CASES = Path(__file__).parent / "cases"
CIRCUITS = Path(__file__).parent.parent / "circuits"
DECK = CASES / "noise_budget_tiny.sp"
RAW = CASES / "noise_budget_tiny_noise.txt"


def copy_case(tmp_path, deck_edit=None, raw_edit=None):
    deck = tmp_path / DECK.name
    raw = tmp_path / RAW.name
    deck_text = DECK.read_text()
    raw_text = RAW.read_text()
    deck.write_text(deck_edit(deck_text) if deck_edit else deck_text)
    raw.write_text(raw_edit(raw_text) if raw_edit else raw_text)
    return deck, raw


# ----------------------------------------------------------------------------
# Known answer
# ----------------------------------------------------------------------------

# Output powers of the tiny case at 7.9 GHz in 1e-18 V^2/Hz, from the
# amplitudes in its raw file: X1 3 and X2 2 nV/rtHz (Mn1/Mn2), X3 2.5 (Rb1),
# X4 2 (R2), xl2 1.5 (coil), X6 0.5 (cap_cmim), Rpkg 1.2, X5 0 (dummy).
# The source is 12.81, so the total is 40.
SHARES_7P9 = {
    "source":       32.025,
    "mn1":          32.5,
    "rb1":          15.625,
    "loading":      10.0,
    "ladder_coils": 5.625,
    "ladder_caps":  0.625,
    "fixture":      3.6,
    "other":        0.0,
    "mn3":          0.0,
    "rb2":          0.0,
    "tank1":        0.0,
    "stage2":       0.0,
    "bias":         0.0,
}


def test_shares_of_the_tiny_case():
    budgets, _ = noise_budget.analyse(DECK, RAW)
    shares = budgets["7p9"].shares
    assert set(shares) == set(SHARES_7P9)
    for group, expected in SHARES_7P9.items():
        assert shares[group] == pytest.approx(expected, abs=1e-6), group
    assert budgets["7p9"].nf_db == pytest.approx(10 * math.log10(40 / 12.81), abs=1e-9)


def test_shares_at_the_band_edges():
    # 7.2 GHz: Mn1/Mn2 4 + 4, Rb1 9, source 10, total 30.25
    # 8.5 GHz: Mn1/Mn2 12.25 + 12.25, source 9.5, total 38.25
    budgets, _ = noise_budget.analyse(DECK, RAW)
    assert budgets["7p2"].shares["rb1"] == pytest.approx(100 * 9 / 30.25)
    assert budgets["7p2"].shares["mn1"] == pytest.approx(100 * 8 / 30.25)
    assert budgets["8p5"].shares["mn1"] == pytest.approx(100 * 24.5 / 38.25)
    assert budgets["8p5"].nf_db == pytest.approx(10 * math.log10(38.25 / 9.5))
    for budget in budgets.values():
        assert sum(budget.shares.values()) == pytest.approx(100.0)


def test_largest_device_group_moves_with_frequency():
    budgets, _ = noise_budget.analyse(DECK, RAW)
    assert noise_budget.largest(budgets["7p2"].shares, leave_out=("source",)) == "rb1"
    assert noise_budget.largest(budgets["7p9"].shares, leave_out=("source",)) == "mn1"


def test_devices_listed_by_share():
    budgets, devices = noise_budget.analyse(DECK, RAW)
    assert devices["7p9"]["xdut.xcore.x1"] == ("mn1", pytest.approx(100 * 9 / 40))
    assert devices["7p9"]["r.xdut.xl2.r1"] == ("ladder_coils", pytest.approx(100 * 2.25 / 40))
    lines = noise_budget.report(budgets, devices)
    listed = [line for line in lines if line.startswith("  ")]
    assert listed[0].endswith("xdut.xcore.x1") and listed[1].endswith("xdut.xcore.x3")


@pytest.mark.parametrize("values", [{"mn1": 12.5, "rb1": 12.0, "source": 40.0},
                                    {"source": 40.0, "rb1": 12.0, "mn1": 12.5}])
def test_largest_either_order(values):
    assert noise_budget.largest(values, leave_out=("source",)) == "mn1"
    assert noise_budget.largest(values) == "source"


def test_source_power_of_a_known_gain():
    # gain 10 from v(sp), so 5 from the differential EMF: 25 x 4kT0 x 100
    power = noise_budget.source_power(10e-9, 1e-9)
    assert power == pytest.approx(25 * 4 * 1.380649e-23 * 290 * 100)


def test_table_rows():
    budgets, _ = noise_budget.analyse(DECK, RAW)
    lines = noise_budget.table_rows(budgets)
    assert lines[0] == lines[2] == lines[-1]
    assert lines[1].split()[:3] == ["Group", "7.2", "GHz"]
    row = next(line for line in lines if line.startswith("Mn1/Mn2"))
    assert row.split()[1:] == ["26.4", "32.5", "64.1"]
    assert lines[-2].split()[-3:] == ["4.81", "4.95", "6.05"]


# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------

def schematic_deck(tmp_path):
    files = ["lna_core", "lna_ladder", "lna_stage1", "lna_coupling", "lna_stage2", "lna_loading",
             "lna_switch", "lna_trim_dac", "lna_ladder_coils", "lna_tank1_coils", "lna_tank2_coils", "lna"]
    includes = [f'.include "{CIRCUITS / name}.spice"' for name in files]
    coils = Path(__file__).parent.parent / "models" / "coils.spice"
    deck = tmp_path / "schematic.sp"
    deck.write_text("\n".join(["Schematic of the LNA", f'.include "{coils}"'] + includes + [
        "Rpkg vdd_board vddi 1",
        "xdut rfp rfn outp outn vctrl trim3 trim2 trim1 trim0 iref vddi vssi lna", ".end"]) + "\n")
    return deck


SCHEMATIC_GROUPS = {
    "xdut.xcore.xstage1.xmn1":     "mn1",
    "xdut.xcore.xstage1.xmn4":     "mn3",
    "xdut.xcore.xstage1.xmbc1":    "bias",
    "xdut.xcore.xstage2.xmn6":     "stage2",
    "xdut.xcore.xstage2.xmn7":     "stage2",
    "xdut.xcore.xstage2.xmb2":     "bias",
    "xdut.xcore.xladder.xrb1p":    "rb1",
    "xdut.xcore.xladder.xc12n":    "ladder_caps",
    "xdut.xcore.xcoupling.xrb2n":  "rb2",
    "xdut.xcore.xcoupling.xccp":   "other",
    "xdut.xcore.xcoupling.xcb2":   "bias",
    "xdut.xcore.xloading.xr2p":    "loading",
    "xdut.xcore.xloading.xp2n":    "loading",
    "r.xdut.xcoils3.xld2p.r1":     "loading",
    "r.xdut.xcoils2.xld1n.r1":     "tank1",
    "r.xdut.xcoils1.xlsp.r1":      "ladder_coils",
    "r.xdut.xcoils1.xl2.r1":       "ladder_coils",
    "xdut.xcore.xswitch.xmp2":     "bias",
    "xdut.xcore.xdac.xt_ib1_base01": "bias",
    "xdut.xcore.xdac.xn_dummy1":   "other",
    "rpkg":                        "fixture",
}


def test_schematic_devices_placed(tmp_path):
    circuit = noise_budget.flatten(noise_budget.read_deck(schematic_deck(tmp_path)))
    placements = noise_budget.place(circuit)
    for name, group in SCHEMATIC_GROUPS.items():
        assert placements[name] == group, name
    assert "r.xdut.xcoils1.xl2.l1" not in placements
    stage1 = [name for name in placements if name.startswith("xdut.xcore.xstage1.")]
    assert sorted(placements[name] for name in stage1) == ["bias"] * 3 + ["mn1"] * 2 + ["mn3"] * 2


@pytest.mark.parametrize("value", ["1e15", "1000t"])
def test_tie_of_a_floating_net_is_placed(tmp_path, value):
    deck, _ = copy_case(tmp_path, deck_edit=lambda text: text.replace(
        "C1 a_12_7#", f"Rfloat0 net_25_1 0 {value}\nC1 a_12_7#"))
    placements = noise_budget.place(noise_budget.flatten(noise_budget.read_deck(deck)))
    assert [group for name, group in placements.items() if "rfloat0" in name.lower()] == ["other"]


def test_ordinary_resistor_on_a_floating_net_fails(tmp_path):
    deck, _ = copy_case(tmp_path, deck_edit=lambda text: text.replace(
        "C1 a_12_7#", "Rfloat0 net_25_1 0 1meg\nC1 a_12_7#"))
    with pytest.raises(noise_budget.NetlistError, match="fits no group"):
        noise_budget.place(noise_budget.flatten(noise_budget.read_deck(deck)))


def test_first_definition_is_kept(tmp_path):
    deck, _ = copy_case(tmp_path, deck_edit=lambda text: text.replace(
        ".subckt ind_q15 a b l=1n",
        ".subckt ind_q15 a b l=1n\nR9 a b 1k\n.ends ind_q15\n.subckt ind_q15 a b l=1n"))
    circuit = noise_budget.flatten(noise_budget.read_deck(deck))
    names = {device.name for device in circuit.devices}
    assert "r.xdut.xl2.r9" in names and "r.xdut.xl2.r1" not in names


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

def test_vector_of_no_device_fails(tmp_path):
    deck, raw = copy_case(tmp_path, raw_edit=lambda text: text.replace("xcore.x5.", "xcore.x9."))
    with pytest.raises(noise_budget.BudgetError, match="x9"):
        noise_budget.analyse(deck, raw)


def test_device_without_noise_fails(tmp_path):
    deck, raw = copy_case(tmp_path, deck_edit=lambda text: text.replace(
        "C1 a_12_7#", "X7 vdd outn vss rppd w=2u l=4.32u\nC1 a_12_7#"))
    with pytest.raises(noise_budget.BudgetError, match="wrote no noise"):
        noise_budget.analyse(deck, raw)


@pytest.mark.parametrize("line", ["Q1 c b e npn13g2", "bogus line here", ".model nch nmos level=1",
                                  "X8 vdd sg13_lv_nmos", ".subckt"])
def test_unparsed_netlist_line_fails(tmp_path, line):
    deck, raw = copy_case(tmp_path, deck_edit=lambda text: text.replace("C1 a_12_7#", f"{line}\nC1 a_12_7#"))
    with pytest.raises(noise_budget.NetlistError):
        noise_budget.analyse(deck, raw)


def test_unknown_subcircuit_fails(tmp_path):
    deck, raw = copy_case(tmp_path, deck_edit=lambda text: text.replace(
        "C1 a_12_7#", "X8 a b c d sg13_hv_nmos w=1u l=0.45u\nC1 a_12_7#"))
    with pytest.raises(noise_budget.NetlistError, match="no subcircuit sg13_hv_nmos"):
        noise_budget.analyse(deck, raw)


def test_device_of_no_group_fails(tmp_path):
    deck, raw = copy_case(tmp_path, deck_edit=lambda text: text.replace(
        "C1 a_12_7#", "X7 a_3_3# a_3_3# vdd vdd sg13_lv_pmos w=1u l=0.13u\nC1 a_12_7#"))
    with pytest.raises(noise_budget.NetlistError, match="x7.*fits no group"):
        noise_budget.analyse(deck, raw)


def test_missing_frequency_fails(tmp_path):
    deck, raw = copy_case(tmp_path, raw_edit=lambda text: text.replace(
        "7.900000000000000e+09", "7.800000000000000e+09"))
    with pytest.raises(noise_budget.BudgetError, match="7.9 GHz"):
        noise_budget.analyse(deck, raw)


def test_shares_that_do_not_add_up_fail(tmp_path):
    def scale(text):
        lines = text.splitlines()
        index = lines.index("Values:") + 1 + 11
        lines[index] = f"\t{1.05 * float(lines[index]):.15e}"
        return "\n".join(lines) + "\n"
    assert "onoise_spectrum" in RAW.read_text().splitlines()[8 + 11]
    deck, raw = copy_case(tmp_path, raw_edit=scale)
    with pytest.raises(noise_budget.BudgetError, match="add to"):
        noise_budget.analyse(deck, raw)


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("No. Points: 4", "No. Points: 5"),
    lambda text: text.replace("Flags: real", "Flags: complex"),
    lambda text: text.replace("\t1.200000000000000e-09", "\tabc", 1),
    lambda text: text.replace("onoise_spectrum", "onoise_total"),
])
def test_garbled_noise_output_fails(tmp_path, edit):
    deck, raw = copy_case(tmp_path, raw_edit=edit)
    with pytest.raises(noise_budget.BudgetError):
        noise_budget.analyse(deck, raw)


def test_missing_noise_output_fails(tmp_path):
    with pytest.raises(noise_budget.BudgetError, match="missing"):
        noise_budget.analyse(DECK, tmp_path / "none.raw")
