# ----------------------------------------------------------------------------
# twoport.py    S-parameters and the mu stability factor
# ----------------------------------------------------------------------------

import numpy as np

from .tone import WaveformError, read_wrdata


def read_ac(path, names):
    """Complex vectors from wrdata, on their shared rising frequencies."""
    frequency, blocks = read_wrdata(path, names, 3, 2)
    if np.any(np.diff(frequency) <= 0):
        raise WaveformError(f"{path}: frequency does not increase")
    return frequency, {name: block[:, 0] + 1j * block[:, 1] for name, block in blocks.items()}


def waves(voltage, current, impedance):
    """Incident and reflected power waves; current flows into the port."""
    root = np.sqrt(impedance)
    return (voltage + impedance * current) / (2 * root), (voltage - impedance * current) / (2 * root)


def scattering(first, second, impedances):
    """S from two excitations, each a tuple (V1, I1, V2, I2) of equal complex arrays.

    S = B·A⁻¹, where the columns of A and B hold each excitation's incident
    and reflected waves, so the terminations need not be exactly matched.
    """
    incident = np.empty((len(first[0]), 2, 2), dtype=complex)
    reflected = np.empty_like(incident)
    for column, (v1, i1, v2, i2) in enumerate((first, second)):
        for row, (voltage, current) in enumerate(((v1, i1), (v2, i2))):
            a, b = waves(np.asarray(voltage), np.asarray(current), impedances[row])
            incident[:, row, column] = a
            reflected[:, row, column] = b
    determinant = np.linalg.det(incident)
    if np.any(np.abs(determinant) < 1e-30) or not np.all(np.isfinite(determinant)):
        raise WaveformError("the two excitations do not span both ports")
    return reflected @ np.linalg.inv(incident)


def mu_factors(s):
    """Edwards-Sinsky mu (source side) and mu' (load side) at each frequency."""
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    coupling = np.abs(s12 * s21)
    source = (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + coupling)
    load = (1 - np.abs(s22) ** 2) / (np.abs(s11 - delta * np.conj(s22)) + coupling)
    return source, load


def worst_mu(frequency, s, where=None):
    """Lowest of mu and mu' over frequency, or over the points that where selects, and where it lies."""
    source, load = mu_factors(s)
    lowest = np.minimum(source, load)
    if where is not None:
        where = np.asarray(where, dtype=bool)
        if where.shape != lowest.shape:
            raise WaveformError("selection and frequencies differ in length")
        if not np.any(where):
            raise WaveformError("no frequency selected for mu")
        lowest = np.where(where, lowest, np.inf)
    index = int(np.argmin(lowest))
    return float(lowest[index]), float(frequency[index])


def gain_above_unity(s):
    """Frequencies where the transducer gain |S21|² exceeds 0 dB."""
    return np.abs(s[:, 1, 0]) > 1
