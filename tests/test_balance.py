# ----------------------------------------------------------------------------
# test_balance.py    Output balance deck on an ideal stand-in
# ----------------------------------------------------------------------------

import math
import shutil

import numpy as np
import pytest

from goslna import decks, spice, trim

CASES = spice.ROOT / "tests" / "cases"
FREQUENCY = np.linspace(7.2e9, 8.5e9, 131)
DETECTOR_F = 50e-15


def expected(gp, gn, rn):
    """Figures of balance.sp for the stand-in, from its transfer in closed form."""
    lag = 1 + 2j * math.pi * FREQUENCY * rn * DETECTOR_F
    outp_over_rf = gp
    outn_over_rf = gn / lag
    ratio = outp_over_rf / outn_over_rf
    port = 0.5
    differential = 20 * np.log10(abs(port * (outp_over_rf + outn_over_rf)) / 0.5)
    common = 20 * np.log10(abs(port * (outp_over_rf - outn_over_rf)) / 0.5)
    return {"amplitude_imbalance_db": float(np.max(abs(20 * np.log10(abs(ratio))))),
            "phase_imbalance_deg": float(np.max(abs(np.angle(ratio, deg=True)))),
            "cm_to_dm_db": float(np.max(common)),
            "cm_rejection_db": float(np.min(differential - common))}


def run(tmp_path, gp, gn, rn, standin="balance_standin.spice"):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, so the balance deck cannot run")
    title, body = spice.bench_body("balance", dict(trim.SOURCE_GROUNDED, code=6, vdd=1.2, gp=gp, gn=gn, rn=rn))
    deck = "\n".join([title, f'.include "{CASES / standin}"'] + body) + "\n"
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    text = spice.run_batch(deck, tmp_path, "balance")
    return spice.parse_figures(text, decks.BALANCE_FIGURES)


@pytest.mark.parametrize("gp, gn", [(10.0, 9.0), (9.0, 10.0)])
def test_known_imbalance_in_both_orders(tmp_path, gp, gn):
    figures = run(tmp_path, gp, gn, 100.0)
    for name, value in expected(gp, gn, 100.0).items():
        assert figures[name] == pytest.approx(value, abs=0.01), name


def test_phase_lag_of_the_n_side(tmp_path):
    figures = run(tmp_path, 10.0, 10.0, 100.0)
    x = 2 * math.pi * 8.5e9 * 100.0 * DETECTOR_F
    assert figures["amplitude_imbalance_db"] == pytest.approx(10 * math.log10(1 + x * x), abs=0.01)
    assert figures["phase_imbalance_deg"] == pytest.approx(math.degrees(math.atan(x)), abs=0.05)


def test_balanced_standin_rejects_common_mode(tmp_path):
    figures = run(tmp_path, 10.0, 10.0, 1e-3)
    assert figures["amplitude_imbalance_db"] < 1e-3
    assert figures["phase_imbalance_deg"] < 1e-3
    assert figures["cm_rejection_db"] > 100


def test_broken_standin_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        run(tmp_path, 10.0, 9.0, 100.0, standin="balance_standin_missing.spice")
