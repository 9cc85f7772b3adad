"""Two-port S-parameters from the sp bench's port voltages, the mu stability factor, and the best tank code.

The bench drives each port in turn with an EMF of 2 V behind 50 ohm, the other port loaded with 50 ohm. With a
2 V EMF the incident wave is 1 V at a 50 ohm reference, so v1 = 1 + S11 in the forward run and v2 = S21, and in
the reverse run v1 = S12 and v2 = 1 + S22.
"""
import numpy as np

from .ngdata import MeasError, read_wrdata


def sparams_from_ports(v1f, v2f, v1r, v2r):
    """(S11, S21, S12, S22) from the port voltages of the forward (f) and reverse (r) runs (EMF 2 V, 50 ohm)."""
    v1f, v2f, v1r, v2r = (np.asarray(v, dtype=complex) for v in (v1f, v2f, v1r, v2r))
    return v1f - 1.0, v2f, v1r, v2r - 1.0


def read_sp(path):
    """Read a 12-column sp file (v1f v2f v1r v2r, complex): returns (f, S11, S21, S12, S22)."""
    f, (v1f, v2f, v1r, v2r) = read_wrdata(path, 4, cplx=True)
    return (f,) + sparams_from_ports(v1f, v2f, v1r, v2r)


def db20(x):
    """20 log10 |x|; fails on a zero (no finite figure)."""
    m = np.abs(np.asarray(x))
    if np.any(m == 0):
        raise MeasError("20log10 of zero")
    return 20.0 * np.log10(m)


def mu(s11, s12, s21, s22):
    """Edwards-Sinsky mu (load side): (1-|S11|^2) / (|S22 - conj(S11) Delta| + |S12 S21|), Delta = S11 S22 - S12 S21.

    mu > 1 is unconditional stability; for a unilateral two-port (S12 = 0) it is 1/|S22|.
    """
    s11, s12, s21, s22 = (np.asarray(s, dtype=complex) for s in (s11, s12, s21, s22))
    delta = s11 * s22 - s12 * s21
    den = np.abs(s22 - np.conj(s11) * delta) + np.abs(s12 * s21)
    if np.any(den == 0):
        raise MeasError("mu undefined (zero denominator)")
    return (1.0 - np.abs(s11) ** 2) / den


def index_at(f, f0, tol=1e3):
    """Index of the sweep point within tol (Hz) of f0, the nearest if several; fails if none."""
    f = np.asarray(f, dtype=float)
    if f.size == 0:
        raise MeasError("empty sweep")
    i = int(np.argmin(np.abs(f - f0)))
    if abs(f[i] - f0) > tol:
        raise MeasError(f"no point within {tol:g} Hz of {f0:g} Hz (nearest {f[i]:.9g} Hz)")
    return i


def worst_in_band(f, y, lo, hi):
    """Largest of the real y over lo <= f <= hi, with y linearly interpolated at lo and hi.

    Fails unless the sweep covers [lo, hi]. The sweep's points rarely fall on the band's edges; the
    interpolated edge values make the figure cover the whole band.
    """
    f = np.asarray(f, dtype=float)
    y = np.asarray(y, dtype=float)
    if f.size < 2 or f[0] > lo or f[-1] < hi:
        raise MeasError(f"sweep {f[0]:.6g} .. {f[-1]:.6g} Hz does not cover {lo:.6g} .. {hi:.6g} Hz")
    inside = y[(f >= lo) & (f <= hi)]
    edges = np.interp([lo, hi], f, y)
    return float(max(np.max(edges), np.max(inside) if inside.size else -np.inf))


def best_code(s21_db, ncodes=8):
    """The code with the highest S21 (dB); on a tie the lowest code. s21_db is indexed by code."""
    s = np.asarray(s21_db, dtype=float)
    if s.shape != (ncodes,):
        raise MeasError(f"{s.size} codes, expected {ncodes}")
    if not np.all(np.isfinite(s)):
        raise MeasError("S21 not finite at some code")
    return int(np.argmax(s))


def loss_db(s21_db, chosen, ncodes=8):
    """S21 of the best code less that of the chosen code (dB, >= 0): the search row's s21_loss_db."""
    if isinstance(chosen, bool) or not (isinstance(chosen, (int, np.integer)) and 0 <= chosen < ncodes):
        raise MeasError(f"chosen code {chosen!r} is not 0..{ncodes - 1}")
    k = best_code(s21_db, ncodes)
    return float(s21_db[k] - s21_db[chosen])
