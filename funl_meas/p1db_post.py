"""Post script of the compression record's deck (benches/records/p1db_tran.sp): python3 -m funl_meas.p1db_post.

Reads p1db.dat in $SIGNOFF_DIR (wrdata, 16 real vectors in the deck's order) and the input level from run.log's
"pin_dbm = " line, and prints, over the window of 100 periods ending 1 ns before the run's end:
  gain_db      the tone's power into RFOUT's 50 ohm load over the power available at the input (dB)
  pout_dbm     that power (dBm)
  m2_vds_max   peak D - N1 across the cascode M2 (V); m2_vdg_max peak D - VCAS
  m1_vds_max   peak N1 - S across M1 (V)
  d_max        peak of D against VSS's pin (V)
  bank_off_vds_max  peak drain-to-VSS voltage over the bank's switches that are off at this code (V; 0 when
               every switch is on)
  bank_xK_vds_max, bank_xK_vdb_min  for each switch K that is off at this code: its peak drain-to-source and
               its lowest drain-to-body voltage (V); a switch's source and body are both VSS, so the first is
               its drain-to-body peak too, and the second is the drain junction's forward side
  clamp_n_max  peak RFIN - VSSI (the grounded-gate nfet's drain to source, V)
  clamp_p_max  peak VDD - RFIN (the gate-tied pfet's source to drain, V); rfin_over_vdd peak RFIN - VDD
It prints nothing and exits 1 on a missing, short or garbled input.
"""
import os
import re
import sys

import numpy as np

from .ngdata import MeasError, read_wrdata
from .tone import tone, tone_gain_db

F0 = 1.2276e9
R_LOAD = 50.0
N_PERIODS = 100
T_GUARD = 1e-9
NAMES = ("p2", "rfin", "vdd", "vssi", "vss", "d", "s", "g", "vcas", "n1", "x0", "x1", "x2", "b0", "b1", "b2")


def read_pin(log_text):
    """The input level from the deck's echo line "pin_dbm = X"; exactly one such line."""
    m = re.findall(r"^pin_dbm = (\S+)\s*$", log_text, re.M)
    if len(m) != 1:
        raise MeasError(f"run.log: {len(m)} 'pin_dbm = ' lines, one expected")
    try:
        v = float(m[0])
    except ValueError:
        raise MeasError(f"run.log: pin_dbm '{m[0]}' is not a number") from None
    if not np.isfinite(v):
        raise MeasError("run.log: pin_dbm is not finite")
    return v


def figures(t, y, pin_dbm, vdd):
    """The figures from the time points t and the vectors y (rows in NAMES' order)."""
    if y.shape[0] != len(NAMES):
        raise MeasError(f"{y.shape[0]} vectors, {len(NAMES)} expected")
    v = dict(zip(NAMES, y))
    t1 = t[-1] - T_GUARD
    t0 = t1 - N_PERIODS / F0
    if t0 <= t[0]:
        raise MeasError("the run is shorter than the window")
    amp, _, _ = tone(t, v["p2"], F0, t0, t1)
    gain = tone_gain_db(amp, R_LOAD, pin_dbm)
    w = (t >= t0) & (t <= t1)
    out = {
        "gain_db": gain,
        "pout_dbm": pin_dbm + gain,
        "m2_vds_max": np.max((v["d"] - v["n1"])[w]),
        "m2_vdg_max": np.max((v["d"] - v["vcas"])[w]),
        "m1_vds_max": np.max((v["n1"] - v["s"])[w]),
        "d_max": np.max((v["d"] - v["vss"])[w]),
        "clamp_n_max": np.max((v["rfin"] - v["vssi"])[w]),
        "clamp_p_max": np.max((v["vdd"] - v["rfin"])[w]),
        "rfin_over_vdd": np.max((v["rfin"] - v["vdd"])[w]),
    }
    off = []
    for k in range(3):
        b = float(np.mean(v[f"b{k}"][w]))
        if b < 0.25 * vdd:
            vx = (v[f"x{k}"] - v["vss"])[w]
            out[f"bank_x{k}_vds_max"] = np.max(vx)
            out[f"bank_x{k}_vdb_min"] = np.min(vx)
            off.append(np.max(vx))
        elif b < 0.75 * vdd:
            raise MeasError(f"B{k} sits at {b:.3f} V, neither low nor high")
    out["bank_off_vds_max"] = max(off) if off else 0.0
    return out


def main():
    try:
        d = os.environ.get("SIGNOFF_DIR")
        if not d or not os.path.isdir(d):
            raise MeasError("SIGNOFF_DIR is not set or not a folder")
        vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
        if not np.isfinite(vdd) or vdd <= 0:
            raise MeasError("SIGNOFF_VDD is not set")
        try:
            with open(os.path.join(d, "run.log")) as f:
                pin = read_pin(f.read())
        except OSError as e:
            raise MeasError(f"run.log: cannot read ({e.strerror})") from None
        t, y = read_wrdata(os.path.join(d, "p1db.dat"), len(NAMES), False, increasing="nondecreasing")
        for name, val in figures(t, y, pin, vdd).items():
            print(f"{name} = {val:.4f}")
    except MeasError as e:
        print(f"p1db_post: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
