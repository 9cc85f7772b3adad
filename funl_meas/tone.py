"""The tone at f0 in a transient, and the tone gain.

tone_phasor fits v(t) on the raw samples of a window of a whole number of periods by least squares,
    v ~ c + sum over k = 1..nharm of (a_k cos(k w t) + b_k sin(k w t)),
each sample weighted by the time it stands for (trapezoid weights), so that uneven steps count by their length
and what the model leaves out (higher harmonics, noise) is nearly orthogonal to it over whole periods. A tone, its
harmonics up to nharm and a DC offset are fitted exactly on any grid. The f0 component is A cos(w t + phi) with
A exp(j phi) = a_1 - j b_1.
"""
import numpy as np

from .ngdata import MeasError


def _fit(t, v, f0, t0, t1, nharm, period_tol, max_step):
    """The least-squares fit over [t0, t1]: (coefficients, residual of each sample, trapezoid weights)."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasError("t and v must be two equal 1-D arrays of 2 or more samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasError("nan or inf in the samples")
    if np.any(np.diff(t) < 0):
        raise MeasError("time out of order")
    if not (np.isfinite(f0) and f0 > 0):
        raise MeasError(f"f0 = {f0!r}")
    n = (t1 - t0) * f0
    if not (round(n) >= 1 and abs(n - round(n)) <= period_tol):
        raise MeasError(f"window {t0:.9g} .. {t1:.9g} s holds {n:.6f} periods, not a whole number")
    if t0 < t[0] or t1 > t[-1]:
        raise MeasError(f"window {t0:.9g} .. {t1:.9g} s outside the samples {t[0]:.9g} .. {t[-1]:.9g} s")
    inside = (t >= t0) & (t <= t1)
    # the steps that touch the window, edges included, must be short
    lo = max(int(np.argmax(inside)) - 1, 0)
    hi = min(len(t) - 1 - int(np.argmax(inside[::-1])) + 1, len(t) - 1)
    if np.max(np.diff(t[lo:hi + 1])) * f0 > max_step:
        raise MeasError(f"a time step of {np.max(np.diff(t[lo:hi + 1])) * f0:.3g} periods at the window "
                        f"(at most {max_step:g})")
    tw, vw = t[inside] - t0, v[inside]
    # trapezoid weights over [t0, t1]: each sample stands for half of each step beside it
    edges = np.concatenate(([0.0], (tw[:-1] + tw[1:]) / 2, [t1 - t0]))
    wt = np.diff(edges)
    keep = wt > 0  # samples printed at the same time: one of them stands for the step
    tw, vw, wt = tw[keep], vw[keep], wt[keep]
    if tw.size < 2 * nharm + 1:
        raise MeasError(f"{tw.size} samples in the window, too few for {2 * nharm + 1} terms")
    wph = 2 * np.pi * f0 * tw
    cols = [np.ones_like(tw)]
    for k in range(1, nharm + 1):
        cols += [np.cos(k * wph), np.sin(k * wph)]
    m = np.stack(cols, axis=1)
    sw = np.sqrt(wt)
    coef, *_ = np.linalg.lstsq(m * sw[:, None], vw * sw, rcond=None)
    return coef, vw - m @ coef, wt


def tone_phasor(t, v, f0, t0, t1, nharm=5, period_tol=1e-4, max_step=1 / 20):
    """Phasor A exp(j phi) of the f0 component of v(t) over [t0, t1], and the DC term there.

    t, v: the raw transient samples (t non-decreasing, uneven steps). The window must hold a whole number
    (>= 1) of periods within period_tol periods, lie inside the samples, and have no step longer than
    max_step periods. Returns (phasor, dc).
    """
    coef, _, _ = _fit(t, v, f0, t0, t1, nharm, period_tol, max_step)
    phasor = complex(coef[1] - 1j * coef[2]) * np.exp(-2j * np.pi * f0 * t0)
    return phasor, float(coef[0])


def tone_residual_rms(t, v, f0, t0, t1, nharm=5, period_tol=1e-4, max_step=1 / 20):
    """RMS over [t0, t1] of what the fit (DC, the tone and nharm harmonics) leaves of v(t), time-weighted:
    whatever is not at f0 or its harmonics, such as an oscillation elsewhere (review S2)."""
    _, r, wt = _fit(t, v, f0, t0, t1, nharm, period_tol, max_step)
    return float(np.sqrt(np.sum(wt * r * r) / np.sum(wt)))


def tone(t, v, f0, t0, t1, **kw):
    """(amplitude peak, phase in rad, dc) of the f0 component over [t0, t1]; see tone_phasor."""
    p, dc = tone_phasor(t, v, f0, t0, t1, **kw)
    return abs(p), float(np.angle(p)), dc


def dbm_to_w(p_dbm):
    """Power in W from dBm."""
    return 10.0 ** ((p_dbm - 30.0) / 10.0)


def emf_peak_for_dbm(p_avail_dbm, rs=50.0):
    """Peak EMF of a source of resistance rs whose available power is p_avail_dbm: sqrt(8 rs P)."""
    if not rs > 0:
        raise MeasError(f"rs = {rs!r}")
    return float(np.sqrt(8.0 * rs * dbm_to_w(p_avail_dbm)))


def tone_gain_db(v_out_peak, r_load, p_avail_dbm):
    """Transducer gain of a tone: 10 log10((v_out_peak^2 / (2 r_load)) / P_avail), P_avail from dBm."""
    v = float(v_out_peak)
    if not (np.isfinite(v) and v > 0):
        raise MeasError(f"v_out_peak = {v!r}: must be finite and > 0")
    if not (np.isfinite(r_load) and r_load > 0):
        raise MeasError(f"r_load = {r_load!r}")
    if not np.isfinite(p_avail_dbm):
        raise MeasError(f"p_avail_dbm = {p_avail_dbm!r}")
    return float(10.0 * np.log10(v * v / (2.0 * r_load) / dbm_to_w(p_avail_dbm)))
