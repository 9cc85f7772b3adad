"""Post script of the sp bench: python3 -m funl_meas.sp_post (from the project root).

Reads sp_band_k.dat and sp_wide_k.dat for k = 0..7 in $SIGNOFF_DIR and prints
  s11_max_db   worst 20log10|S11| from 1.21 to 1.25 GHz (band edges interpolated) over all eight codes
  mu_min       least Edwards-Sinsky mu over the wide sweep (0.1 to 6 GHz, or further) and all eight codes
  mu_min_ghz   where it sits (GHz), and mu_min_code at which code (the lower code on a tie)
  s21_codeK_db 20log10|S21| at 1.2276 GHz (the point within 1 kHz) for each code K
It prints nothing and exits 1 if any file is missing, short or garbled.
"""
import os
import sys

import numpy as np

from .ngdata import MeasError
from .sparams import db20, index_at, mu, read_sp, worst_in_band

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


def sp_figures(folder):
    """The sp bench's figures as a list of (name, value), from the files in folder."""
    s11_worst = []
    mu_least = []
    mu_where = []
    s21 = []
    for k in range(NCODES):
        f, s11, s21k, s12, s22 = read_sp(os.path.join(folder, f"sp_band_{k}.dat"))
        s11_worst.append(worst_in_band(f, db20(s11), *BAND))
        s21.append(float(db20(s21k[index_at(f, F0)])))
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
