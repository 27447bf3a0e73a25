# ----------------------------------------------------------------------------
# test_trim.py    Trim code search
# ----------------------------------------------------------------------------

import math

import pytest

from goslna import trim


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


def test_pinned_high_says_so():
    result = trim.pick_code(linear(20.0, 0.5), 30.0)
    assert (result.code, result.pinned) == (15, "high")
    assert "pinned at code 15" in result.message()
    assert result.offset_db == pytest.approx(-2.5)


def test_pinned_low_says_so():
    result = trim.pick_code(linear(29.0, 0.5), 28.5)
    assert (result.code, result.pinned) == (0, "low")
    assert "pinned at code 0" in result.message()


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
