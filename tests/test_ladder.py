# ----------------------------------------------------------------------------
# test_ladder.py    Ladder synthesis and response
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from goslna import ladder, tone

CASES = Path(__file__).parent / "cases"
FREQUENCY = np.linspace(6.8e9, 9.0e9, 221)

# Series C and L so large and shunt parts so small that the ladder is a wire
THROUGH = ladder.Ladder(c01=1e-6, l1=1e-3, c1=1e-21, c12=1e-6, l2=1e-3, c2=1e-21)


def test_chebyshev_values_of_half_a_decibel():
    assert ladder.chebyshev_g(2, 0.5) == pytest.approx([1.0, 1.4029, 0.7071, 1.9841], abs=1e-4)
    assert ladder.chebyshev_g(3, 0.5) == pytest.approx([1.0, 1.5963, 1.0967, 1.5963, 1.0], abs=1e-4)


@pytest.mark.parametrize("order, ripple", [(0, 0.5), (2, 0.0)])
def test_bad_prototype_fails(order, ripple):
    with pytest.raises(ladder.LadderError):
        ladder.chebyshev_g(order, ripple)


def test_series_to_parallel():
    resistance, reactance = ladder.series_to_parallel(100.0, -200.0)
    assert resistance == pytest.approx(500.0)
    assert reactance == pytest.approx(-250.0)


def test_matched_through_reflects_nothing():
    s11 = ladder.s11_db(FREQUENCY, np.full(FREQUENCY.shape, 50 + 0j), THROUGH)
    assert np.max(s11) < -25


def test_threefold_load_reflects_half():
    s11 = ladder.s11_db(FREQUENCY, np.full(FREQUENCY.shape, 150 + 0j), THROUGH)
    assert s11 == pytest.approx(np.full(FREQUENCY.shape, 20 * math.log10(0.5)), abs=0.3)


def test_synthesis_meets_the_prototype():
    termination = 110 - 280j
    values, summary = ladder.synthesise(termination, 50e-15)
    omega = 2 * math.pi * summary["centre_hz"]
    assert summary["centre_hz"] == pytest.approx(7.823e9, rel=1e-3)
    assert summary["q_load"] == pytest.approx(4.989, abs=2e-3)
    assert omega * summary["c_res2"] * summary["r_parallel"] == pytest.approx(summary["q_load"])
    assert omega ** 2 * values.l1 * summary["c_res1"] == pytest.approx(1.0)
    assert omega ** 2 * (values.l2 / 2) * summary["c_res2"] == pytest.approx(1.0)
    assert values.c12 / math.sqrt(summary["c_res1"] * summary["c_res2"]) == \
        pytest.approx(summary["coupling"])


def test_inductive_termination_fails():
    with pytest.raises(ladder.LadderError, match="capacitive"):
        ladder.synthesise(110 + 280j, 50e-15)


def cases_of(loads):
    return [(name, FREQUENCY, np.full(FREQUENCY.shape, load), 1.0) for name, load in loads]


@pytest.mark.parametrize("loads", [[("low", 60 + 0j), ("high", 120 + 0j)],
                                   [("high", 120 + 0j), ("low", 60 + 0j)]])
def test_worst_case_is_found_in_either_order(loads):
    worst, where = ladder.worst_s11(cases_of(loads), THROUGH)
    assert where == "high"
    assert worst == pytest.approx(20 * math.log10(70 / 170), abs=0.3)


def test_termination_missing_fails(tmp_path):
    with pytest.raises(tone.WaveformError):
        ladder.read_termination(tmp_path / "absent.txt")


def test_termination_garbled_fails():
    with pytest.raises(tone.WaveformError):
        ladder.read_termination(CASES / "probe_garbled.txt")


def test_command_needs_the_typical_corner(tmp_path):
    table = tmp_path / "gate.txt"
    columns = [FREQUENCY, np.full(FREQUENCY.shape, 110.0), FREQUENCY, np.full(FREQUENCY.shape, -280.0)]
    np.savetxt(table, np.column_stack(columns))
    circuits = Path(__file__).parent.parent / "circuits"
    cell = f"{circuits / 'lna_ladder.spice'},{circuits / 'lna_ladder_coils.spice'}"
    assert ladder.main(["ladder", str(cell), "50", f"ss_hot={table}"]) == 1
    assert ladder.main(["ladder", str(cell), "50", f"nocorner={table}"]) == 1
    assert ladder.main(["ladder", str(cell), "50", f"tt={table}"]) == 0


def test_tolerance_of_a_through_follows_the_load():
    load = np.full(FREQUENCY.shape, 100 - 1j)
    table = ladder.tolerance(FREQUENCY, load, THROUGH)
    assert len(table) == 9
    assert table[1.0, 1.0] == pytest.approx(20 * math.log10(50 / 150), abs=0.3)


def test_cmim_side_of_a_known_square():
    side = 10.0
    capacitance = ladder.CMIM_AREA * side ** 2 + ladder.CMIM_PERIMETER * 4 * side
    assert ladder.cmim_side(capacitance) == pytest.approx(side)
    with pytest.raises(ladder.LadderError):
        ladder.cmim_side(0.0)


def test_refinement_improves_and_keeps_held_elements():
    termination = np.full(FREQUENCY.shape, 110 - 280j)
    start, _ = ladder.synthesise(110 - 280j, 50e-15)
    start.c1 = 0.0
    cases = [("tt", FREQUENCY, termination, 1.0)]
    refined, worst = ladder.refine(cases, start, held=("c1",), iterations=300)
    assert refined.c1 == 0.0
    assert worst <= ladder.worst_s11(cases, start)[0]


def test_drawn_ladder_is_read_from_its_cell(tmp_path):
    cell = tmp_path / "match.spice"
    cell.write_text("""* test cell
xc01p   rfp   n1p   cap_cmim  w=10u  l=10u   ; comment
xl1p    n1p   vss   ind_q15   l=1.5n
xc12p   n1p   g1p   cap_cmim  w=5u   l=5u
xl2     g1p   g1n   ind_q15   l=6n
xc2p    g1p   vss   cap_cmim  w=2u   l=3u
""")
    drawn = ladder.drawn_ladder(cell)
    assert drawn.c01 == pytest.approx(150e-15 + 40e-18 * 40)
    assert drawn.l1 == pytest.approx(1.5e-9)
    assert drawn.c1 == 0.0
    assert drawn.c2 == pytest.approx(9e-15 + 40e-18 * 10)
    assert drawn.l2 == pytest.approx(6e-9)


def test_drawn_ladder_is_read_from_capacitors_and_coils_apart(tmp_path):
    capacitors = tmp_path / "ladder.spice"
    capacitors.write_text("xc01p rfp n1p cap_cmim w=10u l=10u\n"
                          "xc12p n1p g1p cap_cmim w=5u l=5u\nxc2p g1p vss cap_cmim w=2u l=3u\n")
    coils = tmp_path / "coils.spice"
    coils.write_text("xl1p n1p vss ind_q15 l=1.5n\nxl2 g1p g1n ind_q15 l=6n\n")
    for order in ((capacitors, coils), (coils, capacitors)):
        drawn = ladder.drawn_ladder(*order)
        assert drawn.c01 == pytest.approx(150e-15 + 40e-18 * 40)
        assert drawn.l1 == pytest.approx(1.5e-9)
        assert drawn.l2 == pytest.approx(6e-9)
    with pytest.raises(ladder.LadderError, match="xl1p"):
        ladder.drawn_ladder(capacitors)


def test_drawn_ladder_missing_a_part_fails(tmp_path):
    cell = tmp_path / "match.spice"
    cell.write_text("xc01p rfp n1p cap_cmim w=10u l=10u\n")
    with pytest.raises(ladder.LadderError, match="xl1p"):
        ladder.drawn_ladder(cell)
    with pytest.raises(ladder.LadderError):
        ladder.drawn_ladder(tmp_path / "absent.spice")
