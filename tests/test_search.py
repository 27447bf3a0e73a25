# ----------------------------------------------------------------------------
# test_search.py    Rule, record reader and pulse gain of the search bench
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from goslna import decks, search, tone, trim

THRESHOLD = search.THRESHOLD_DB


def linear_gains(first=27.0, step=0.3):
    return [first + step * code for code in range(16)]


def between(gains, code):
    return (gains[code] + gains[code + 1]) / 2


# ----------------------------------------------------------------------------
# Rule of the logic
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("code", [0, 1, 6, 7, 8, 14])
def test_threshold_between_two_codes_picks_the_lower(code):
    gains = linear_gains()
    assert search.expected_code(gains, between(gains, code)) == (code, False, False)


def test_threshold_above_every_code_pins_high():
    gains = linear_gains()
    assert search.expected_code(gains, gains[-1] + 0.1) == (15, False, True)


def test_threshold_below_every_code_pins_low():
    gains = linear_gains()
    assert search.expected_code(gains, gains[0] - 0.1) == (0, True, False)


def test_gain_at_the_threshold_counts_as_above():
    gains = linear_gains()
    assert search.expected_code(gains, gains[7]) == (6, False, False)


def test_default_threshold():
    gains = linear_gains(27.0, 0.3)
    assert search.expected_code(gains) == (6, False, False)


@pytest.mark.parametrize("gains", [
    linear_gains()[:15],
    linear_gains()[::-1],
    linear_gains()[:7] + [linear_gains()[5]] + linear_gains()[8:],
    linear_gains()[:3] + [math.nan] + linear_gains()[4:],
    linear_gains()[:15] + [math.inf],
])
def test_short_falling_or_unfinite_gains_fail(gains):
    with pytest.raises(ValueError):
        search.expected_code(gains, THRESHOLD)


def test_trials_follow_successive_approximation():
    gains = linear_gains()
    assert search.expected_trials(gains, between(gains, 6)) == [
        (8, True), (4, False), (6, False), (7, True)]
    assert search.expected_trials(gains, between(gains, 9)) == [
        (8, False), (12, True), (10, True), (9, False)]


def test_result_zero_tests_code_zero():
    gains = linear_gains()
    assert search.expected_trials(gains, between(gains, 0))[-1] == (0, False)
    assert search.expected_trials(gains, gains[0] - 0.1)[-1] == (0, True)
    assert len(search.expected_trials(gains, between(gains, 1))) == 4


@pytest.mark.parametrize("case", search.CASES, ids=lambda case: case.name)
def test_case_shift_gives_its_code(case):
    gains = linear_gains(26.0, 0.45)
    shift = search.case_shift_db(case, gains)
    expected = search.expected_code([gain + shift for gain in gains])
    assert expected == search.intended(case)


# ----------------------------------------------------------------------------
# Scenarios
# ----------------------------------------------------------------------------

def test_scenario_defines_and_windows():
    scenario = search.Scenario("load", start_ns=2100, loads=(("LOAD_BUSY", 2500, 3),),
                               idle_bursts=True)
    assert scenario.defines() == ["-DSTART_NS=2100", "-DLOAD_BUSY_NS=2500",
                                  "-DLOAD_BUSY_CODE=3", "-DIDLE_BURSTS"]
    assert scenario.apply_window == 3
    assert search.SEARCH.apply_window == 1
    restarted = search.Scenario("reset", reset_ns=(2500, 2600), start_again_ns=2700)
    assert restarted.search_ns == 2700 and restarted.apply_window == 3


@pytest.mark.parametrize("scenario", [
    search.Scenario(start_ns=205),
    search.Scenario(loads=(("LOAD", 300, 16),)),
    search.Scenario(loads=(("UNLOAD", 300, 1),)),
])
def test_bad_scenario_fails(scenario):
    with pytest.raises(ValueError):
        scenario.defines()


# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------

def write_record(path, rows, names=search.RECORD_COLUMNS):
    lines = [" ".join(("time",) + tuple(names))]
    lines += [" ".join(f"{value:.6e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def made_up_rows(change_ns=66, stop_ns=2100):
    """Code 6, then 8 from change_ns; window 2 carries a burst that fires."""
    rows = []
    for ns in range(stop_ns):
        code = 8 if ns >= change_ns else 6
        bits = [(code >> bit) & 1 for bit in (3, 2, 1, 0)]
        burst = 1.0 if 2018 <= ns < 2031 else 0.0
        above = 1.0 if ns >= 2025 else 0.0
        energy = 2.0 if ns >= 2031 else 0.0
        row = [ns * 1e-9] + bits + [1.0, 0.0, 0.0, 0.0, 0.0, above, burst, energy, 0.0, 0.0]
        rows.append(row)
    return rows


def test_code_change_read_back_exactly(tmp_path):
    path = tmp_path / "wave.txt"
    write_record(path, made_up_rows(change_ns=66))
    record = search.read_record(path)
    assert record.code(10e-9) == 6
    assert record.code_changes() == [(pytest.approx(66e-9, abs=1e-15), 8)]


def test_decision_read_from_a_window(tmp_path):
    path = tmp_path / "wave.txt"
    write_record(path, made_up_rows())
    decisions = search.decisions(search.read_record(path), THRESHOLD, since_ns=200)
    assert len(decisions) == 1
    decision = decisions[0]
    assert (decision.window, decision.code, decision.above, decision.after) == (2, 8, 1, 8)
    assert decision.detected_db == pytest.approx(THRESHOLD + 10 * math.log10(2.0))


def test_unknown_level_reads_as_none(tmp_path):
    rows = made_up_rows()
    rows[100][1] = 0.5
    path = tmp_path / "wave.txt"
    write_record(path, rows)
    record = search.read_record(path)
    assert record.level("trim3", 100e-9) is None
    assert record.code(100e-9) is None


def test_missing_column_fails(tmp_path):
    names = tuple(name for name in search.RECORD_COLUMNS if name != "above")
    rows = [[row[0]] + row[1:10] + row[11:] for row in made_up_rows(stop_ns=50)]
    path = tmp_path / "wave.txt"
    write_record(path, rows, names)
    with pytest.raises(tone.WaveformError, match="above"):
        search.read_record(path)


def test_garbled_line_fails(tmp_path):
    path = tmp_path / "wave.txt"
    write_record(path, made_up_rows(stop_ns=50))
    lines = path.read_text().splitlines()
    lines[20] = lines[20].replace("0.000000e+00", "0.0000x0e+00", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(tone.WaveformError, match="line 21"):
        search.read_record(path)


def test_short_line_fails(tmp_path):
    path = tmp_path / "wave.txt"
    write_record(path, made_up_rows(stop_ns=50))
    lines = path.read_text().splitlines()
    lines[30] = " ".join(lines[30].split()[:-1])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(tone.WaveformError, match="line 31"):
        search.read_record(path)


def test_uneven_time_fails(tmp_path):
    rows = made_up_rows(stop_ns=50)
    rows[10][0] += 0.3e-9
    path = tmp_path / "wave.txt"
    write_record(path, rows)
    with pytest.raises(tone.WaveformError):
        search.read_record(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(tone.WaveformError):
        search.read_record(tmp_path / "absent.txt")


# ----------------------------------------------------------------------------
# Pulse gain
# ----------------------------------------------------------------------------

def gaussian_pulse(gain_db, centre_after_edge=6e-9, edge=1.05e-9, vdd=1.2):
    time = np.arange(0, 14e-9, 2.5e-12)
    control = np.clip((time - (edge - 0.05e-9)) / 0.1e-9, 0, 1) * vdd
    centre = edge + centre_after_edge
    amplitude = trim.TONE_EMF / 2 * 10 ** (gain_db / 20)
    output = amplitude * np.exp(-0.5 * ((time - centre) / 0.4e-9) ** 2) \
        * np.sin(2 * math.pi * trim.FREQUENCY * (time - centre))
    return time, control, output


@pytest.mark.parametrize("gain_db", [24.0, 28.5])
def test_pulse_gain_of_a_known_pulse(gain_db):
    time, control, output = gaussian_pulse(gain_db)
    assert decks.pulse_gain_db(time, control, output, 1.2) == pytest.approx(gain_db, abs=0.1)


def test_pulse_outside_the_window_reads_low():
    time, control, output = gaussian_pulse(28.5, centre_after_edge=11e-9)
    assert decks.pulse_gain_db(time, control, output, 1.2) < 24


def test_pulse_without_control_edge_fails():
    time, _, output = gaussian_pulse(28.5)
    with pytest.raises(tone.WaveformError):
        decks.pulse_gain_db(time, np.zeros_like(time), output, 1.2)
