# ----------------------------------------------------------------------------
# test_trim.py    Trim code search
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from goslna import tone, trim

CASES = Path(__file__).parent / "cases"


def linear(start, slope):
    return lambda code: start + slope * code


def test_exact_gain_gives_its_code():
    result = trim.pick_code(linear(20.0, 0.6), 23.0)
    assert result.code == 5
    assert result.pinned == ""
    assert result.offset_db == pytest.approx(0.0)


def test_nearer_code_below_the_target():
    result = trim.pick_code(linear(20.0, 0.6), 23.2)
    assert result.code == 5
    assert result.offset_db == pytest.approx(-0.2)


def test_nearer_code_above_the_target():
    result = trim.pick_code(linear(20.0, 0.6), 23.4)
    assert result.code == 6
    assert result.offset_db == pytest.approx(0.2)


def test_uneven_steps():
    gains = [24.0, 25.0, 25.9, 26.7, 27.4, 28.0, 28.5, 28.95, 29.35, 29.7,
             30.0, 30.25, 30.45, 30.6, 30.7, 30.75]
    assert trim.pick_code(lambda code: gains[code], 28.5).code == 6
    assert trim.pick_code(lambda code: gains[code], 24.4).code == 0
    assert trim.pick_code(lambda code: gains[code], 24.6).code == 1


def test_search_probes_few_codes():
    probed = []

    def measure(code):
        probed.append(code)
        return 20.0 + 0.6 * code

    trim.pick_code(measure, 26.1)
    assert len(probed) == len(set(probed)) <= 6


def test_search_of_the_expected_shape_takes_four_probes():
    gains = [20 + 8 * math.log10((trim.BASE_UNITS + code) / trim.BASE_UNITS) for code in trim.CODES]
    for target in np.linspace(gains[0] + 0.01, gains[-1] - 0.01, 50):
        probed = []

        def measure(code):
            probed.append(code)
            return gains[code]

        result = trim.pick_code(measure, target)
        nearest = min(trim.CODES, key=lambda code: abs(gains[code] - target))
        assert abs(gains[result.code] - target) == pytest.approx(abs(gains[nearest] - target))
        assert len(set(probed)) <= 4


def test_search_of_a_step_still_finds_the_nearer_code():
    gains = [20.0 + 0.01 * code for code in range(8)] + [30.0 + 0.01 * code for code in range(8)]
    assert trim.pick_code(lambda code: gains[code], 24.0).code == 7
    assert trim.pick_code(lambda code: gains[code], 26.0).code == 8


def test_interpolation_stays_inside_the_bracket():
    assert trim.interpolate(3, 4, 20.0, 21.0, 25.0) == 3
    assert trim.interpolate(3, 9, 20.0, 21.0, 10.0) == 4
    assert trim.interpolate(3, 9, 20.0, 21.0, 30.0) == 8


def test_pinned_high_says_so():
    result = trim.pick_code(linear(20.0, 0.5), 30.0)
    assert (result.code, result.pinned) == (15, "high")
    assert "pinned at code 15" in result.message()
    assert result.offset_db == pytest.approx(-2.5)


def test_pinned_low_says_so():
    result = trim.pick_code(linear(29.0, 0.5), 28.5)
    assert (result.code, result.pinned) == (0, "low")
    assert "pinned at code 0" in result.message()


def test_code_below_is_the_lower_code_of_the_bracket():
    # the nearest code to 28.5 dB is 11, the on-chip rule at 28.95 dB gives 13
    gains = [25.0, 25.4, 25.8, 26.2, 26.6, 27.0, 27.35, 27.65, 27.9, 28.1,
             28.25, 28.40, 28.62, 28.84, 29.05, 29.2]
    assert trim.pick_code(lambda code: gains[code], 28.5).code == 11
    result = trim.pick_code(lambda code: gains[code], 28.95)
    assert trim.code_below(result) == 13
    assert result.code == 14


def test_code_below_from_the_nearer_code_either_side():
    gains = [20.0 + 0.6 * code for code in trim.CODES]
    below = trim.pick_code(lambda code: gains[code], 23.1)
    above = trim.pick_code(lambda code: gains[code], 23.5)
    assert (below.code, above.code) == (5, 6)
    assert trim.code_below(below) == trim.code_below(above) == 5


def test_code_below_at_the_ends():
    gains = [20.0 + 0.6 * code for code in trim.CODES]
    assert trim.code_below(trim.pick_code(lambda code: gains[code], 19.0)) == 0
    assert trim.code_below(trim.pick_code(lambda code: gains[code], 40.0)) == 15
    assert trim.code_below(trim.pick_code(lambda code: gains[code], 20.3)) == 0


def test_code_below_without_a_bracket_fails():
    result = trim.TrimResult(5, 23.0, 23.3, "", {0: 20.0, 5: 23.0, 15: 29.0})
    with pytest.raises(trim.TrimError):
        trim.code_below(result)
    with pytest.raises(trim.TrimError):
        trim.code_below(trim.TrimResult(5, 23.0, 23.3, "", {}))
    with pytest.raises(trim.TrimError):
        trim.code_below(trim.TrimResult(5, 23.0, 19.0, "", {0: 20.0, 15: 29.0}))


def test_falling_gain_fails():
    with pytest.raises(trim.TrimError, match="does not rise"):
        trim.pick_code(linear(30.0, -0.5), 28.5)


def test_non_monotonic_gain_fails():
    gains = [20 + 0.6 * code for code in range(16)]
    gains[7] = 40.0
    with pytest.raises(trim.TrimError, match="not monotonic"):
        trim.pick_code(lambda code: gains[code], 24.0)


@pytest.mark.parametrize("bad", [math.nan, None, "28.5", math.inf])
def test_unreadable_gain_fails(bad):
    with pytest.raises(trim.TrimError):
        trim.pick_code(lambda code: bad if code == 15 else 20.0 + code, 25.0)


def test_target_not_a_number_fails():
    with pytest.raises(trim.TrimError):
        trim.pick_code(linear(20.0, 0.6), math.nan)


def test_trim_levels_bits():
    levels = trim.trim_levels(5, 1.2)
    assert levels == {"vtrim0": 1.2, "vtrim1": 0.0, "vtrim2": 1.2, "vtrim3": 0.0}
    assert trim.trim_levels(8, 1.08)["vtrim3"] == pytest.approx(1.08)


@pytest.mark.parametrize("code", [-1, 16])
def test_trim_levels_out_of_range(code):
    with pytest.raises(trim.TrimError):
        trim.trim_levels(code, 1.2)


# ----------------------------------------------------------------------------
# Gain from a search transient's output
# ----------------------------------------------------------------------------

WINDOW_END = trim.WINDOW_START + trim.WINDOW_PERIODS / trim.FREQUENCY


def write_probe(path, amplitude, stop=WINDOW_END + 0.1e-9, drop=0.03, current=4.3e-3):
    """A search probe as wrdata writes it: time and value for each vector."""
    time = np.arange(trim.WINDOW_START - 2 * trim.STEP, stop, trim.STEP)
    wave = amplitude * np.sin(2 * math.pi * trim.FREQUENCY * time + 0.3) + 1e-3
    vdd = np.full_like(time, 1.196)
    vectors = {"vout": wave, "outp": vdd - drop + wave / 2, "outn": vdd - drop - wave / 2,
               "vdd": vdd, "isupply": np.full_like(time, current)}
    columns = []
    for name in trim.PROBE_VECTORS:
        columns += [time, vectors[name]]
    np.savetxt(path, np.column_stack(columns))
    return path


def test_probe_gain_of_a_known_tone(tmp_path):
    amplitude = trim.TONE_EMF / 2 * 10 ** (28.5 / 20)
    gain = trim.gain_from_probe(write_probe(tmp_path / "probe.txt", amplitude))
    assert gain == pytest.approx(28.5, abs=0.05)


@pytest.mark.parametrize("drop", [-0.02, 0.3])
def test_probe_outputs_away_from_vdd_fail(tmp_path, drop):
    amplitude = trim.TONE_EMF / 2 * 10 ** (28.5 / 20)
    with pytest.raises(trim.TrimError, match="below vdd"):
        trim.gain_from_probe(write_probe(tmp_path / "probe.txt", amplitude, drop=drop))


@pytest.mark.parametrize("current", [0.0, 1e-3, 20e-3])
def test_probe_supply_current_out_of_range_fails(tmp_path, current):
    amplitude = trim.TONE_EMF / 2 * 10 ** (28.5 / 20)
    with pytest.raises(trim.TrimError, match="supply current"):
        trim.gain_from_probe(write_probe(tmp_path / "probe.txt", amplitude, current=current))


def test_probe_of_the_old_single_vector_form_fails(tmp_path):
    time = np.arange(trim.WINDOW_START - 2 * trim.STEP, WINDOW_END + 0.1e-9, trim.STEP)
    np.savetxt(tmp_path / "probe.txt", np.column_stack([time, np.sin(time * 5e10)]))
    with pytest.raises(tone.WaveformError, match="columns"):
        trim.gain_from_probe(tmp_path / "probe.txt")


def test_probe_without_tone_fails(tmp_path):
    with pytest.raises(trim.TrimError, match="no tone"):
        trim.gain_from_probe(write_probe(tmp_path / "probe.txt", 0.0))


def test_probe_too_short_fails(tmp_path):
    with pytest.raises(tone.WaveformError):
        trim.gain_from_probe(write_probe(tmp_path / "probe.txt", 5e-3, stop=WINDOW_END - 0.2e-9))


def test_probe_garbled_fails():
    with pytest.raises(tone.WaveformError):
        trim.gain_from_probe(CASES / "probe_garbled.txt")


def test_probe_missing_fails(tmp_path):
    with pytest.raises(tone.WaveformError):
        trim.gain_from_probe(tmp_path / "absent.txt")
