# ----------------------------------------------------------------------------
# test_code_step.py    Trim DAC settling after code changes
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from goslna import code_step, spice, tone

CASES = Path(__file__).parent / "cases"
TAU = 130e-9


def linear_levels(start=0.6, slope=6e-3):
    return [start + slope * code for code in range(16)]


def uneven_levels():
    """Steps of 6 mV up to code 8 and 3 mV above it."""
    levels = [0.6]
    for code in range(1, 16):
        levels.append(levels[-1] + (6e-3 if code <= 8 else 3e-3))
    return levels


def settling_wave(levels, residuals, tau=TAU):
    """Outputs on a 1 ns grid that are residuals[(before, after, output)] steps
    off their settled value at the start of each deciding window."""
    changes = code_step.change_times_ns()
    stop = changes[-1] + code_step.HOLD_WINDOWS * code_step.WINDOW_NS
    time = np.arange(0, stop + 1) * 1e-9
    wave = {}
    for output in code_step.OUTPUTS:
        values = np.full(time.shape, levels[output][code_step.SEQUENCE[0]])
        pairs = zip(code_step.SEQUENCE, code_step.SEQUENCE[1:])
        for (before, after), change in zip(pairs, changes):
            step = code_step.code_step(levels[output], after)
            offset = residuals.get((before, after, output), 0.0) * step
            sign = 1.0 if after > before else -1.0
            decide = (change + code_step.DECIDE_NS[0]) * 1e-9
            inside = time >= change * 1e-9
            values[inside] = (levels[output][after]
                              - sign * offset * np.exp(-(time[inside] - decide) / tau))
        wave[output] = values
    return time, wave


# ----------------------------------------------------------------------------
# Code steps
# ----------------------------------------------------------------------------

def test_step_of_even_levels():
    assert code_step.code_step(linear_levels(), 8) == pytest.approx(6e-3)


def test_smaller_adjacent_step_is_taken():
    levels = uneven_levels()
    assert code_step.code_step(levels, 8) == pytest.approx(3e-3)
    assert code_step.code_step(levels, 7) == pytest.approx(6e-3)
    assert code_step.code_step(levels[::-1], 7) == pytest.approx(3e-3)


def test_end_codes_have_one_step():
    levels = uneven_levels()
    assert code_step.code_step(levels, 0) == pytest.approx(6e-3)
    assert code_step.code_step(levels, 15) == pytest.approx(3e-3)


def test_falling_levels_give_positive_steps():
    assert code_step.code_step(linear_levels(0.7, -5e-3), 4) == pytest.approx(5e-3)


@pytest.mark.parametrize("levels", [
    [0.6] * 16,
    linear_levels()[:8] + linear_levels()[9:10] + linear_levels()[8:9] + linear_levels()[10:],
    linear_levels()[:15],
    linear_levels()[:15] + [float("nan")],
])
def test_bad_levels_fail(levels):
    with pytest.raises(tone.WaveformError):
        code_step.code_step(levels, 8)


def test_code_outside_range_fails():
    with pytest.raises(tone.WaveformError):
        code_step.code_step(linear_levels(), 16)


# ----------------------------------------------------------------------------
# Residual at the deciding window
# ----------------------------------------------------------------------------

def test_residual_of_a_rising_change():
    time = np.arange(0, 3101) * 1e-9
    settled, step = 0.65, 4e-3
    values = settled - 0.05 * step * np.exp(-(time - 1060e-9 - code_step.DECIDE_NS[0] * 1e-9) / TAU)
    assert code_step.residual_steps(time, values, 1060e-9, settled, step) == pytest.approx(0.05)


def test_residual_of_a_falling_change():
    time = np.arange(0, 3101) * 1e-9
    settled, step = 0.64, 4e-3
    values = settled + 0.02 * step * np.exp(-(time - 1060e-9 - code_step.DECIDE_NS[0] * 1e-9) / TAU)
    assert code_step.residual_steps(time, values, 1060e-9, settled, step) == pytest.approx(0.02)


def test_residual_counts_only_the_deciding_window():
    time = np.arange(0, 3101) * 1e-9
    values = np.full(time.shape, 0.65)
    values[np.isclose(time, 1060e-9 + (code_step.DECIDE_NS[0] - 5) * 1e-9, rtol=0, atol=1e-13)] += 4e-3
    assert code_step.residual_steps(time, values, 1060e-9, 0.65, 4e-3) == pytest.approx(0.0)
    values[np.isclose(time, 1060e-9 + (code_step.DECIDE_NS[0] + 5) * 1e-9, rtol=0, atol=1e-13)] += 2e-3
    assert code_step.residual_steps(time, values, 1060e-9, 0.65, 4e-3) == pytest.approx(0.5)


def test_deciding_window_outside_the_wave_fails():
    time = np.arange(0, 1500) * 1e-9
    with pytest.raises(tone.WaveformError, match="outside"):
        code_step.residual_steps(time, np.full(time.shape, 0.6), 1060e-9, 0.6, 4e-3)


def test_non_number_in_the_wave_fails():
    time = np.arange(0, 3101) * 1e-9
    values = np.full(time.shape, 0.6)
    values[100] = np.nan
    with pytest.raises(tone.WaveformError):
        code_step.residual_steps(time, values, 1060e-9, 0.6, 4e-3)


# ----------------------------------------------------------------------------
# Whole sequence
# ----------------------------------------------------------------------------

def test_figures_of_a_known_sequence():
    levels = {"vb1": uneven_levels(), "vb2": linear_levels(0.62, 5e-3)}
    residuals = {(6, 8, "vb1"): 0.03, (6, 8, "vb2"): 0.01,
                 (8, 12, "vb1"): 0.02, (8, 12, "vb2"): 0.07,
                 (12, 14, "vb1"): 0.04, (8, 4, "vb2"): 0.05}
    time, wave = settling_wave(levels, residuals)
    result = code_step.figures(time, wave, levels)
    for (before, after, output), value in residuals.items():
        assert result[f"residual_{before}_{after}_{output}_steps"] == pytest.approx(value, rel=1e-4)
    assert result["residual_12_14_vb2_steps"] == pytest.approx(0.0, abs=1e-6)
    assert result["residual_max_steps"] == pytest.approx(0.07, rel=1e-4)


def test_largest_residual_in_either_output():
    levels = {"vb1": linear_levels(), "vb2": linear_levels()}
    for first, second in (("vb1", "vb2"), ("vb2", "vb1")):
        residuals = {(8, 4, first): 0.09, (8, 4, second): 0.03, (6, 8, second): 0.06}
        time, wave = settling_wave(levels, residuals)
        assert code_step.figures(time, wave, levels)["residual_max_steps"] == \
            pytest.approx(0.09, rel=1e-4)


def test_output_still_moving_fails():
    levels = {"vb1": linear_levels(), "vb2": linear_levels()}
    time, wave = settling_wave(levels, {(6, 8, "vb1"): 0.5}, tau=1e-6)
    with pytest.raises(tone.WaveformError, match="still moves"):
        code_step.figures(time, wave, levels)


def test_held_code_away_from_its_operating_point_fails():
    levels = {"vb1": linear_levels(), "vb2": linear_levels()}
    time, wave = settling_wave(levels, {})
    shifted = {"vb1": list(levels["vb1"]), "vb2": levels["vb2"]}
    shifted["vb1"][12] += 3e-3
    with pytest.raises(tone.WaveformError, match="operating point"):
        code_step.figures(time, wave, shifted)


def test_deck_params_follow_the_timing():
    params = code_step.deck_params()
    assert params["c0"] == 6 and params["c5"] == 4
    assert params["t1"] == "1066n"
    assert params["t2"] == "5066n"
    assert params["tedge"] == "100p"
    assert params["tstop"] == "21066n"


# ----------------------------------------------------------------------------
# Reading the run
# ----------------------------------------------------------------------------

def test_recorded_levels_are_read():
    levels = code_step.levels_from_output((CASES / "code_step_levels.log").read_text())
    assert levels["vb1"][6] == pytest.approx(0.658063)
    assert levels["vb2"][15] == pytest.approx(0.708681)
    assert code_step.code_step(levels["vb1"], 8) == pytest.approx(0.67623 - 0.670346)


def test_missing_level_fails():
    text = (CASES / "code_step_levels.log").read_text().replace("level_vb2_15", "level_vb2_x")
    with pytest.raises(spice.SpiceError, match="level_vb2_15"):
        code_step.levels_from_output(text)


def test_garbled_level_fails():
    text = (CASES / "code_step_levels.log").read_text().replace("= 0.670346", "= 0.67.0346")
    with pytest.raises(spice.SpiceError, match="level_vb1_8"):
        code_step.levels_from_output(text)


def test_garbled_wave_fails():
    with pytest.raises(tone.WaveformError):
        tone.read_columns(CASES / "probe_garbled.txt", list(code_step.OUTPUTS))


def test_missing_wave_fails(tmp_path):
    with pytest.raises(tone.WaveformError):
        tone.read_columns(tmp_path / "code_step_wave.txt", list(code_step.OUTPUTS))
