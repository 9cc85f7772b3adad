"""Post script of the sp bench: python3 -m funl_meas.sp_post (from the project root).

Reads sp_band_k.dat, sp_wide_k.dat and sp_mid_k.dat for k = 0..7 in $SIGNOFF_DIR and prints
  s11_max_db   worst 20log10|S11| from 1.21 to 1.25 GHz (band edges interpolated) over all eight codes
  mu_min       least Edwards-Sinsky mu over the wide sweep (0.1 to 6 GHz, or further) and all eight codes
  mu_min_ghz   where it sits (GHz), and mu_min_code at which code (the lower code on a tie)
  s21_codeK_db 20log10|S21| at 1.2276 GHz (the point within 1 kHz) for each code K
and, for the input match (the antenna port's impedance Z = 50 (1 + S11) / (1 - S11)):
  rs_prime_ohm        R'S = Re Z at 1.2276 GHz at the best code (the highest S21 at f0, the lower code on a
                      tie: the code a search that loses nothing stores)
  rs_prime_min_ohm, rs_prime_max_ohm   the least and the largest R'S over the eight codes (the drain tank
                      reaches the input through the cascode, so R'S moves with the code)
  rs_prime_code       the best code
  f_in_offset_pct     the input resonance against f0, in %, at the best code: where Im Z crosses zero going
                      up, nearest f0, linearly interpolated on the mid sweep (0.9 to 1.6 GHz)
  f_in_offset_min_pct, f_in_offset_max_pct   the least and the largest of it over the eight codes
It prints nothing and exits 1 if any file is missing, short or garbled, or a code's Im Z has no rising zero
crossing in the mid sweep.
"""
import os
import sys

import numpy as np

from .ngdata import MeasError
from .sparams import best_code, db20, index_at, mu, read_sp, worst_in_band

F0 = 1.2276e9
BAND = (1.21e9, 1.25e9)
WIDE = (0.1e9, 6e9)
NCODES = 8


def run_dir():
    d = os.environ.get("SIGNOFF_DIR")
    if not d:
        raise MeasError("SIGNOFF_DIR is not set")
    if not os.path.isdir(d):
        raise MeasError(f"SIGNOFF_DIR {d} is not a folder")
    return d


def port_impedance(s11, z0=50.0):
    """The port's impedance from S11 at a z0 reference; fails where S11 = 1 (an open)."""
    s11 = np.asarray(s11, dtype=complex)
    if np.any(s11 == 1):
        raise MeasError("S11 = 1: the port's impedance is infinite")
    return z0 * (1 + s11) / (1 - s11)


def resonance(f, z, f0=F0):
    """The frequency where Im z crosses zero going up (a series resonance), the crossing nearest f0, linearly
    interpolated between the sweep's points; fails when there is none."""
    f = np.asarray(f, dtype=float)
    x = np.imag(np.asarray(z, dtype=complex))
    up = np.nonzero((x[:-1] < 0) & (x[1:] >= 0))[0]
    if up.size == 0:
        raise MeasError(f"Im Z has no rising zero crossing from {f[0]:.6g} to {f[-1]:.6g} Hz")
    fr = f[up] - x[up] * (f[up + 1] - f[up]) / (x[up + 1] - x[up])
    return float(fr[int(np.argmin(np.abs(fr - f0)))])


def sp_figures(folder):
    """The sp bench's figures as a list of (name, value), from the files in folder."""
    s11_worst = []
    mu_least = []
    mu_where = []
    s21 = []
    rs = []
    f_in = []
    for k in range(NCODES):
        f, s11, s21k, s12, s22 = read_sp(os.path.join(folder, f"sp_band_{k}.dat"))
        s11_worst.append(worst_in_band(f, db20(s11), *BAND))
        i0 = index_at(f, F0)
        s21.append(float(db20(s21k[i0])))
        rs.append(float(np.real(port_impedance(s11[i0]))))
        fm, m11, m21, m12, m22 = read_sp(os.path.join(folder, f"sp_mid_{k}.dat"))
        f_in.append(100.0 * (resonance(fm, port_impedance(m11)) / F0 - 1.0))
        fw, w11, w21, w12, w22 = read_sp(os.path.join(folder, f"sp_wide_{k}.dat"))
        lo, hi = WIDE
        if fw[0] > lo * (1 + 1e-6) or fw[-1] < hi * (1 - 1e-6):
            raise MeasError(f"sp_wide_{k}.dat: sweep {fw[0]:.6g} .. {fw[-1]:.6g} Hz does not cover "
                            f"{lo:.6g} .. {hi:.6g} Hz")
        m = mu(w11, w12, w21, w22)
        mu_least.append(float(np.min(m)))
        mu_where.append(float(fw[int(np.argmin(m))]))
    kmu = int(np.argmin(mu_least))
    figs = [("s11_max_db", max(s11_worst)), ("mu_min", mu_least[kmu]), ("mu_min_ghz", mu_where[kmu] / 1e9),
            ("mu_min_code", kmu)]
    figs += [(f"s21_code{k}_db", s21[k]) for k in range(NCODES)]
    kb = best_code(s21, NCODES)
    figs += [("rs_prime_ohm", rs[kb]), ("rs_prime_min_ohm", min(rs)), ("rs_prime_max_ohm", max(rs)),
             ("rs_prime_code", kb), ("f_in_offset_pct", f_in[kb]), ("f_in_offset_min_pct", min(f_in)),
             ("f_in_offset_max_pct", max(f_in))]
    for name, v in figs:
        if not np.isfinite(v):
            raise MeasError(f"{name} is not finite")
    return figs


def main():
    try:
        figs = sp_figures(run_dir())
    except MeasError as e:
        print(f"sp_post: {e}", file=sys.stderr)
        return 1
    for name, v in figs:
        print(f"{name} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
