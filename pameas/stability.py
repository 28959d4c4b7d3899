from collections import namedtuple

import numpy as np

from .errors import MeasurementError

MuMinimum = namedtuple("MuMinimum", "mu frequency mode")

# rows: differential in, differential out, common in, common out
_MODES = np.array([[1, -1, 0, 0],
                   [0, 0, 1, -1],
                   [1, 1, 0, 0],
                   [0, 0, 1, 1]]) / np.sqrt(2)


def mixed_mode(s4):
    """Mixed-mode matrices of single-ended 4-port S (ports 1, 2 input P, N and 3, 4 output P, N).

    Returns (Sdd, Sdc, Scd, Scc), each with the shape of `s4` but 2 by 2 at the end.
    """
    s4 = np.asarray(s4, dtype=complex)
    if s4.shape[-2:] != (4, 4):
        raise MeasurementError(f"a 4-port S matrix must end in shape (4, 4), not {s4.shape}")
    mixed = _MODES @ s4 @ _MODES.T
    return mixed[..., :2, :2], mixed[..., :2, 2:], mixed[..., 2:, :2], mixed[..., 2:, 2:]


def mu(s2):
    """Edwards-Sinsky factor of a 2-port, over any leading axes; above 1 means stable."""
    s2 = np.asarray(s2, dtype=complex)
    if s2.shape[-2:] != (2, 2):
        raise MeasurementError(f"a 2-port S matrix must end in shape (2, 2), not {s2.shape}")
    s11, s12 = s2[..., 0, 0], s2[..., 0, 1]
    s21, s22 = s2[..., 1, 0], s2[..., 1, 1]
    delta = s11 * s22 - s12 * s21
    numerator = 1 - np.abs(s11) ** 2
    denominator = np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21)

    # a matched unilateral 2-port leaves nothing below the line
    with np.errstate(divide="ignore", invalid="ignore"):
        result = np.where(denominator > 0, numerator / np.where(denominator > 0, denominator, 1),
                          np.copysign(np.inf, numerator))
    return float(result) if result.ndim == 0 else result


def mu_min(frequency, s4):
    """Least mu over frequency of the differential and the common-mode 2-ports of `s4`."""
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    s4 = np.asarray(s4, dtype=complex)
    if s4.ndim == 2:
        s4 = s4[np.newaxis]
    if s4.shape != (frequency.size, 4, 4):
        raise MeasurementError(f"S matrix of shape {s4.shape} for {frequency.size} frequencies")
    if frequency.size == 0:
        raise MeasurementError("no frequency to judge stability at")

    sdd, _, _, scc = mixed_mode(s4)
    table = np.stack([mu(sdd), mu(scc)])
    if np.any(np.isnan(table)):
        raise MeasurementError("mu is undefined at some frequency")
    mode, index = np.unravel_index(np.argmin(table), table.shape)
    return MuMinimum(float(table[mode, index]), float(frequency[index]),
                     ("differential", "common")[mode])
