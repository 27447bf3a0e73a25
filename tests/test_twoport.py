# ----------------------------------------------------------------------------
# test_twoport.py    S-parameters and mu
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from goslna import tone, twoport

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def excitations(s, impedances, mismatch=0.0):
    """Port voltages and currents of a known S, each port driven in turn."""
    z1, z2 = impedances
    roots = np.sqrt(np.array([z1, z2]))
    runs = []
    for incident in (np.array([1.0, mismatch]), np.array([mismatch, 1.0])):
        reflected = s @ incident
        voltage = roots * (incident + reflected)
        current = (incident - reflected) / roots
        runs.append(tuple(np.array([value]) for value in
                          (voltage[0], current[0], voltage[1], current[1])))
    return runs


def test_known_s_is_recovered_with_unequal_impedances():
    s = np.array([[0.2 + 0.1j, 0.05j], [3.0 - 1.0j, -0.3]])
    first, second = excitations(s, (100.0, 25.0), mismatch=0.2)
    assert np.allclose(twoport.scattering(first, second, (100.0, 25.0))[0], s)


def test_matched_attenuator_mu():
    s = np.array([[0.0, 0.5], [0.5, 0.0]])
    first, second = excitations(s, (100.0, 100.0))
    result = twoport.scattering(first, second, (100.0, 100.0))
    source, load = twoport.mu_factors(result)
    assert source[0] == pytest.approx(4.0)
    assert load[0] == pytest.approx(4.0)


def test_negative_resistance_input_is_unstable():
    s = np.array([[[1.2, 0.0], [2.0, 0.1]]])
    source, load = twoport.mu_factors(s)
    assert source[0] < 1
    assert load[0] < 1


def test_worst_is_the_lowest_either_order():
    good = [[0.0, 0.5], [0.5, 0.0]]
    poor = [[0.9, 0.3], [3.0, 0.2]]
    frequency = np.array([1e9, 2e9])
    low_first = twoport.worst_mu(frequency, np.array([poor, good]))
    low_last = twoport.worst_mu(frequency, np.array([good, poor]))
    assert low_first[0] == pytest.approx(low_last[0])
    assert (low_first[1], low_last[1]) == (1e9, 2e9)
    assert low_first[0] < 1


def test_worst_over_gain_skips_the_passive_points_either_order():
    attenuator = [[0.0, 0.5], [0.5, 0.0]]
    amplifier = [[0.3, 0.05], [4.0, 0.2]]
    frequency = np.array([1e9, 2e9])
    for order in ((attenuator, amplifier), (amplifier, attenuator)):
        s = np.array(order)
        selected = twoport.gain_above_unity(s)
        assert list(selected) == [item is amplifier for item in order]
        lowest, where = twoport.worst_mu(frequency, s, selected)
        expected = min(value[selected][0] for value in twoport.mu_factors(s))
        assert lowest == pytest.approx(expected)
        assert where == frequency[selected][0]
        assert lowest != pytest.approx(4.0)


def test_worst_over_an_empty_or_short_selection_fails():
    s = np.array([[[0.0, 0.5], [0.5, 0.0]]] * 2)
    frequency = np.array([1e9, 2e9])
    with pytest.raises(tone.WaveformError):
        twoport.worst_mu(frequency, s, [False, False])
    with pytest.raises(tone.WaveformError):
        twoport.worst_mu(frequency, s, [True])


def test_excitations_that_repeat_fail():
    s = np.array([[0.1, 0.0], [2.0, 0.1]])
    first, _ = excitations(s, (100.0, 100.0))
    with pytest.raises(tone.WaveformError):
        twoport.scattering(first, first, (100.0, 100.0))


def test_ac_file_is_read(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text("1e9 0.5 -0.25 1e9 1 0\n2e9 0.25 0.5 2e9 0 1\n")
    frequency, vectors = twoport.read_ac(path, ["v1", "i1"])
    assert list(frequency) == [1e9, 2e9]
    assert vectors["v1"][1] == pytest.approx(0.25 + 0.5j)


def test_garbled_ac_file_fails():
    with pytest.raises(tone.WaveformError):
        twoport.read_ac(CASES / "probe_garbled.txt", ["v1"])


def test_ac_file_with_missing_columns_fails(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text("1e9 0.5 -0.25 1e9 1\n2e9 0.25 0.5 2e9 0\n")
    with pytest.raises(tone.WaveformError):
        twoport.read_ac(path, ["v1", "i1"])
