"""The compression record of review R10 and the device voltages of review S8: python3 -m funl_meas.r10_record
(`make record-r10`, from the project root; outside CI).

At each corner named (default ss_cold and ff_cold), `signoff sim signoff/funl.toml sp --corner C` first gives
the corner's best tank code K (sp_post's rs_prime_code), then `signoff sim benches/records/records.toml p1db_tran --corner C --at code=K --at pin=LEVELS` runs the whole macro
(drawn core extracted) at each input level; the first level is the small-signal reference. Then
`signoff sim signoff/funl.toml model --corner C` gives the model's P1dB there. Writes the record (default
doc/records/r10_p1db.md) with the commit and date, the gain and compression at each level, the input level where
the transistors' gain has fallen 1 dB (interpolated between levels), the model's figure beside it, the peak
device voltages, D's swing and M1's largest and least drain current; a failed run, or a figure missing at any
level, is written into the record as a failure, and the command then exits 1.
"""
import argparse
import os
import re
import subprocess
import sys
from datetime import datetime, timezone

from .ngdata import MeasError

LEVELS = (-40, -30, -26, -24, -22, -20, -18, -16, -14, -12, -10)
VOLT_NAMES = ("m2_vds_max", "m2_vdg_max", "m1_vds_max", "d_max", "d_swing_pk", "m1_id_max", "m1_id_min",
              "bank_off_vds_max", "clamp_n_max", "clamp_p_max", "rfin_over_vdd")
OFF_NAMES = ("bank_x{k}_vds_max", "bank_x{k}_vdb_min")   # p1db_post's figures for each off bank switch


def off_switch_names(code):
    """The per-switch figures that p1db_post prints at a tank code: those of each switch whose bit is low."""
    if not 0 <= code <= 7:
        raise MeasError(f"tank code {code} is not 0 to 7")
    return [n.format(k=k) for k in range(3) if not (code >> k) & 1 for n in OFF_NAMES]


def table_names(code):
    """The record's columns after the gain and compression at a tank code: VOLT_NAMES, then the off switches'."""
    return list(VOLT_NAMES) + off_switch_names(code)


def check_figures(res, levels, code):
    """The gains at the levels and the table's columns; fails when a level or any column at any level is missing.
    res is parse_lines' {pin: {figure: value}}."""
    missing = [x for x in levels if float(x) not in res]
    if missing:
        raise MeasError(f"levels without figures: {missing}")
    names = ["gain_db"] + table_names(code)
    absent = sorted({n for x in levels for n in names if n not in res[float(x)]})
    if absent:
        raise MeasError(f"figures missing: {', '.join(absent)}")
    return [res[float(x)]["gain_db"] for x in levels], names[1:]


LINE = re.compile(r"^(\S+) (\S+) (.*?): (.*)$")


def best_code_from_sp(text, corner):
    """The best tank code (sp_post's rs_prime_code: the highest S21 at f0, the lower code on a tie) from the line
    "sp CORNER: name=value, ..." that `signoff sim signoff/funl.toml sp --corner CORNER` printed (its variants
    with RFIN's capacitance moved, "sp CORNER drfin=...:", are not it). Fails unless there is exactly one such
    line and it gives a code 0 to 7."""
    head = f"sp {corner}: "
    found = [ln[len(head):] for ln in text.splitlines() if ln.startswith(head)]
    if len(found) != 1:
        raise MeasError(f"{len(found)} lines '{head.strip()}' from the sp bench, one expected")
    figs = dict(kv.split("=", 1) for kv in found[0].split(", ") if "=" in kv)
    if "rs_prime_code" not in figs:
        raise MeasError(f"the sp bench at {corner} printed no rs_prime_code")
    try:
        k = float(figs["rs_prime_code"])
    except ValueError:
        raise MeasError(f"rs_prime_code = '{figs['rs_prime_code']}' is not a number") from None
    if k != int(k) or not 0 <= k <= 7:
        raise MeasError(f"rs_prime_code = {k:g} is not a code 0 to 7")
    return int(k)


def parse_lines(text, bench, corner):
    """{pin: {figure: value}} from signoff sim's result lines "BENCH CORNER a=x b=y: n=v, n=v"."""
    out = {}
    for line in text.splitlines():
        m = LINE.match(line)
        if not m or m.group(1) != bench or m.group(2) != corner:
            continue
        at = dict(kv.split("=", 1) for kv in m.group(3).split())
        if "pin" not in at:
            raise MeasError(f"no pin in '{line}'")
        figs = {}
        for kv in m.group(4).split(", "):
            if "=" not in kv:
                raise MeasError(f"garbled figure '{kv}' in '{line}'")
            k, v = kv.split("=", 1)
            try:
                figs[k] = float(v)
            except ValueError:
                raise MeasError(f"figure {k} = '{v}' is not a number") from None
        out[float(at["pin"])] = figs
    return out


def p1db_from_sweep(levels, gains):
    """Input level where the gain has fallen 1 dB below the first (lowest) level's, interpolated linearly in dB
    between the two levels around the crossing; None when the sweep never falls 1 dB."""
    if len(levels) != len(gains) or len(levels) < 2:
        raise MeasError("the sweep needs two levels or more, with a gain each")
    if any(b <= a for a, b in zip(levels, levels[1:])):
        raise MeasError("levels must rise")
    ref = gains[0] - 1.0
    for (p0, g0), (p1, g1) in zip(zip(levels, gains), zip(levels[1:], gains[1:])):
        if g0 > ref >= g1:
            return p0 + (p1 - p0) * (g0 - ref) / (g0 - g1)
    return None


def run(cmd, log):
    with open(log, "w") as f:
        p = subprocess.run(cmd, stdout=f, stderr=subprocess.STDOUT)
    with open(log) as f:
        return p.returncode, f.read()


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("--record", default="doc/records/r10_p1db.md")
    ap.add_argument("--corners", default="ss_cold,ff_cold")
    a = ap.parse_args(argv)
    work = "build/records/r10"
    os.makedirs(work, exist_ok=True)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "diff", "--quiet", "HEAD", "--", ".", ":!doc/records"]).returncode != 0
    lines = ["# Compression, device voltages and M1's current at -22 dBm (reviews R10 and S8)", "",
             f"Written by `make record-r10` (funl_meas/r10_record.py) on "
             f"{datetime.now(timezone.utc):%Y-%m-%d}, commit {commit}{' with uncommitted changes' if dirty else ''}.",
             "The whole macro on transistors (drawn core extracted, board and bonds of every bench), ENCAL low, the tank",
             "at the corner's best code on the sp bench, run first at the corner (`signoff sim signoff/funl.toml sp --corner C`: "
             "its rs_prime_code), a tone at each available input level: "
             "`signoff sim benches/records/records.toml p1db_tran --corner C --at code=K --at pin=LEVELS`",
             f"(levels {', '.join(str(x) for x in LEVELS)} dBm; 100 periods after 100 ns). The transistors' P1dB is "
             "where the gain has fallen 1 dB below its value at -40 dBm, interpolated between levels. The model's "
             "is model.ip1db_dbm from `signoff sim signoff/funl.toml model --corner C`.", ""]
    failed = False
    for c in a.corners.split(","):
        rcs, texts = run(["signoff", "sim", "--out", f"{work}/{c}_sp", "signoff/funl.toml", "sp", "--corner", c],
                         f"{work}/{c}_sp.log")
        try:
            k = best_code_from_sp(texts, c)
        except MeasError as e:
            lines += [f"## {c}", "", f"FAILED: the best code from the sp bench: {e} (exit {rcs}, log {work}/{c}_sp.log)",
                      ""]
            failed = True
            continue
        rc, text = run(["signoff", "sim", "-j", "2", "--out", f"{work}/{c}", "benches/records/records.toml",
                        "p1db_tran", "--corner", c, "--at", f"code={k}", "--at",
                        "pin=" + ",".join(str(x) for x in LEVELS)], f"{work}/{c}.log")
        lines += [f"## {c}, code {k}", ""]
        try:
            res = parse_lines(text, "p1db_tran", c)
            if rc != 0:
                missing = [x for x in LEVELS if float(x) not in res]
                raise MeasError(f"signoff sim exit {rc}; levels without figures: {missing}")
            gains, names = check_figures(res, LEVELS, k)
            p1 = p1db_from_sweep(list(LEVELS), gains)
        except (MeasError, KeyError) as e:
            lines += [f"FAILED: {e} (log {work}/{c}.log)", ""]
            failed = True
            continue
        rcm, textm = run(["signoff", "sim", "--out", f"{work}/{c}_model", "signoff/funl.toml", "model",
                          "--corner", c], f"{work}/{c}_model.log")
        mm = re.search(r"[:,] ip1db_dbm=([-0-9.eE+]+)", textm)
        model = mm.group(1) if (rcm == 0 and mm) else None
        if model is None:
            failed = True
        p1s = f"{p1:.2f} dBm" if p1 is not None else f"above {LEVELS[-1]} dBm (never 1 dB down)"
        lines += [f"Transistors' input P1dB: **{p1s}**; the model's: "
                  f"**{model + ' dBm' if model else 'FAILED (model bench, log ' + work + '/' + c + '_model.log)'}**.", "",
                  "| Pin (dBm) | gain (dB) | compression (dB) | " + " | ".join(names) + " |",
                  "|---" * (3 + len(names)) + "|"]
        for x, g in zip(LEVELS, gains):
            r = res[float(x)]
            lines.append(f"| {x} | {g:.2f} | {gains[0] - g:.2f} | " +
                         " | ".join(f"{r[n]:.3f}" for n in names) + " |")
        lines.append("")
    lines += ["Voltages (V, peaks over the window): m2_vds_max D - N1 across M2, m2_vdg_max D - VCAS, m1_vds_max "
              "N1 - S across M1, d_max D against VSS, d_swing_pk D's swing: its largest excursion from its "
              "time-weighted mean over the window, above or below (D against VSS; not half the peak-to-peak), "
              "bank_off_vds_max the bank's off switches' drain to VSS, "
              "clamp_n_max RFIN - VSSI across the grounded-gate nfet, clamp_p_max VDD - RFIN across the gate-tied "
              "pfet, rfin_over_vdd RFIN - VDD (the pfet's drain junction forward when positive); for each bank "
              "switch K off at the corner's code, bank_xK_vds_max its peak drain-to-source and bank_xK_vdb_min its "
              "lowest drain-to-body (source and body are both VSS: the first is the drain-to-body peak too, and the "
              "drain junction is forward when the second falls below about -0.5 V).", "",
              "Currents (mA, over the window): m1_id_max and m1_id_min M1's largest and least drain current, the "
              "current into its drain N1 positive. It is ngspice's @m...[id] of the kit's BSIM4 device in the "
              "funl_core instance found by its nodes (gate G, drain and source N1 and S; funl_meas.core_probe), "
              "given by ngspice in the conducting sense and signed by V(N1) - V(S): the conduction current, "
              "without the charging currents of the device's capacitances. A least near 0 "
              "is M1 cut off for part of the period: its current clips at zero."]
    os.makedirs(os.path.dirname(a.record) or ".", exist_ok=True)
    with open(a.record, "w") as f:
        f.write("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
