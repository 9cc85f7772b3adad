"""Tests of make hbm-table (mk/esdrecords.mk), the strike record's table, on stand-in run logs: known figures give
the table's cells and the aim's verdict (each side of a two-sided aim), and a run that stopped or left no log is
marked "no figure" and fails the target."""
import os
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PAIRS = [("vdd_vss", 1), ("rfin_vssi", 2), ("vss_vssi", 3)]
CORNERS = ["tt", "ss_hot"]


def figures(pair, hi, lo, ia):
    names = {1: ["vdd_vss"], 2: ["rfin_vssi", "vdd_vss", "vss_vssi"], 3: ["vss_vssi"]}[pair]
    parts = [f"istrike_peak_a={ia}"]
    for n in names:
        parts += [f"{n}_max_v={hi}", f"{n}_min_v={lo}"]
    return ", ".join(parts)


def write_runs(d, special):
    """Every run passes with figures well inside the aims, except the ids in special: id -> (rc, line or None)."""
    for name, p in PAIRS:
        for pol in ("pos", "neg"):
            for c in CORNERS:
                for j in (0, 1):
                    rid = f"{name}_{pol}_{c}_j{j}"
                    sg = 1 if pol == "pos" else -1
                    rc, line = special.get(rid, (0, f"hbm_strike {c} jdiode={j}.0 pair={p}.0 pol={sg}.0: "
                                                    + figures(p, 0.9 if sg > 0 else 0.0, 0.0 if sg > 0 else -0.9,
                                                              1.25 * sg)))
                    with open(os.path.join(d, f"hbm_{rid}.rc"), "w") as f:
                        f.write(f"{rc}\n")
                    with open(os.path.join(d, f"hbm_{rid}.sec"), "w") as f:
                        f.write("7\n")
                    if line is not None:
                        with open(os.path.join(d, f"hbm_{rid}.log"), "w") as f:
                            f.write(line + "\nNot a sign-off.\n")


def run_table(d):
    out = os.path.join(d, "out.md")
    r = subprocess.run(["make", "-s", "--no-print-directory", "hbm-table", f"HBM_RUNS={d}", f"HBM_DOC={out}"],
                       cwd=ROOT, capture_output=True, text=True)
    text = open(out).read() if os.path.exists(out) else ""
    return r.returncode, text


def row(text, pins, strike, corner, junctions):
    for ln in text.splitlines():
        cells = [c.strip() for c in ln.strip("|").split("|")]
        if cells[:4] == [pins, strike, corner, junctions]:
            return cells
    raise AssertionError(f"no row {pins} {strike} {corner} {junctions}")


def test_known_figures_and_both_sides_of_an_aim(tmp_path):
    special = {
        # RFIN's high side over 4.5 V, and VDD - VSS's low side under -2.5 V on a negative strike
        "rfin_vssi_pos_tt_j0": (0, "hbm_strike tt jdiode=0.0 pair=2.0 pol=1.0: " + figures(2, 39.9, -0.2, 1.22)),
        "vdd_vss_neg_ss_hot_j0": (0, "hbm_strike ss_hot jdiode=0.0 pair=1.0 pol=-1.0: " + figures(1, 0.0, -3.54, -1.25)),
    }
    write_runs(str(tmp_path), special)
    rc, text = run_table(str(tmp_path))
    assert rc == 0, text
    r = row(text, "RFIN/VSSI", "+2 kV", "tt", "BSIM")
    assert r[4] == "1.22" and "RFIN - VSSI 39.9 / -0.2" in r[5] and r[7] == "no"
    r = row(text, "VDD/VSS", "-2 kV", "ss_hot", "BSIM")
    assert "VDD - VSS 0 / -3.54" in r[5] and r[7] == "no"
    r = row(text, "VSS/VSSI", "+2 kV", "tt", "diodes")
    assert "VSS - VSSI 0.9 / 0" in r[5] and r[7] == "yes"
    assert text.count("| yes |") == 22


def test_a_run_that_stopped_or_left_no_log_is_marked_and_fails(tmp_path):
    special = {
        "vss_vssi_neg_tt_j0": (0, "hbm_strike tt jdiode=0.0 pair=3.0 pol=-1.0: ngspice: doAnalyses: TRAN:  Timestep "
                                  "too small; see x/run.log"),
        "rfin_vssi_neg_ss_hot_j1": (1, None),
    }
    write_runs(str(tmp_path), special)
    rc, text = run_table(str(tmp_path))
    assert rc != 0
    r = row(text, "VSS/VSSI", "-2 kV", "tt", "BSIM")
    assert "no figure" in r[5] and "Timestep" in r[5] and r[7] == "**stopped, unjudged**"
    r = row(text, "RFIN/VSSI", "-2 kV", "ss_hot", "diodes")
    assert "no figure" in r[5] and "no output" in r[5]
