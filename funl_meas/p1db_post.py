"""Post script of the compression record's deck (benches/records/p1db_tran.sp): python3 -m funl_meas.p1db_post.

Reads p1db.dat in $SIGNOFF_DIR (wrdata, 17 real vectors in the deck's order: 16 node voltages, then M1's drain
current) and the input level from run.log's "pin_dbm = " line, and prints, over the window of 100 periods ending
1 ns before the run's end:
  gain_db      the tone's power into RFOUT's 50 ohm load over the power available at the input (dB)
  pout_dbm     that power (dBm)
  m2_vds_max   peak D - N1 across the cascode M2 (V); m2_vdg_max peak D - VCAS
  m1_vds_max   peak N1 - S across M1 (V)
  d_max        peak of D against VSS's pin (V)
  d_swing_pk   D's largest excursion from its mean over the window, above or below (V; D against VSS's pin, the
               mean time-weighted; not half the peak-to-peak, which is less when the swing is lopsided)
  m1_id_max, m1_id_min  M1's largest and least drain current over the window (mA), the current into its drain N1
               positive: the vector @m...[id] of the kit's BSIM4 device in the funl_core instance that
               funl_meas.core_probe finds by its nodes. ngspice gives [id] in the device's conducting sense (from
               the higher of drain and source to the lower, whatever the extraction's order), so the current into
               N1 is [id] with the sign of V(N1) - V(S). [id] is the device's conduction current: the charging
               currents of its capacitances are not in it (M1's size held off, 0.3 V at f0 on its drain: [id] a
               few pA, 95 uA at the drain terminal). A conducting-sense [id] below -1 uA means that sense no
               longer holds, and fails.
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

from .ngdata import MeasError, read_text, read_wrdata
from .tone import tone, tone_gain_db

F0 = 1.2276e9
R_LOAD = 50.0
N_PERIODS = 100
T_GUARD = 1e-9
NAMES = ("p2", "rfin", "vdd", "vssi", "vss", "d", "s", "g", "vcas", "n1", "x0", "x1", "x2", "b0", "b1", "b2",
         "m1_id")
ID_SENSE_TOL = 1e-6   # A: the most negative conducting-sense [id] taken as leakage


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


def window_mean(t, x, t0, t1):
    """Time-weighted mean of x over [t0, t1]: each sample in the window stands for half of each step beside it,
    the first and last for the steps out to t0 and t1 (uneven steps count by their length)."""
    w = (t >= t0) & (t <= t1)
    if np.count_nonzero(w) < 2:
        raise MeasError("fewer than 2 samples in the window")
    tw = t[w]
    edges = np.concatenate(([t0], (tw[:-1] + tw[1:]) / 2, [t1]))
    return float(np.sum(np.diff(edges) * x[w]) / (t1 - t0))


def m1_drain_current(i_sense, v_n1, v_s):
    """The current into M1's drain N1 (A) from ngspice's conducting-sense [id] and the voltages of N1 and S."""
    if np.min(i_sense) < -ID_SENSE_TOL:
        raise MeasError(f"M1's [id] reaches {np.min(i_sense) * 1e3:.4f} mA: not in the conducting sense")
    return np.where(v_n1 >= v_s, i_sense, -i_sense)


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
    i_m1 = m1_drain_current(v["m1_id"][w], v["n1"][w], v["s"][w])
    out = {
        "gain_db": gain,
        "pout_dbm": pin_dbm + gain,
        "m2_vds_max": np.max((v["d"] - v["n1"])[w]),
        "m2_vdg_max": np.max((v["d"] - v["vcas"])[w]),
        "m1_vds_max": np.max((v["n1"] - v["s"])[w]),
        "d_max": np.max((v["d"] - v["vss"])[w]),
        "d_swing_pk": np.max(np.abs((v["d"] - v["vss"])[w] - window_mean(t, v["d"] - v["vss"], t0, t1))),
        "m1_id_max": 1e3 * np.max(i_m1),
        "m1_id_min": 1e3 * np.min(i_m1),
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
        pin = read_pin(read_text(os.path.join(d, "run.log"), encoding="utf-8"))
        t, y = read_wrdata(os.path.join(d, "p1db.dat"), len(NAMES), False, increasing="nondecreasing")
        for name, val in figures(t, y, pin, vdd).items():
            print(f"{name} = {val:.4f}")
    except MeasError as e:
        print(f"p1db_post: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
