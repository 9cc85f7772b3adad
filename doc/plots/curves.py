"""The datasheet's main curves as small PNGs, from signoff's run folders (hand-written; run by `make plots`).

    python3 doc/plots/curves.py --sp-run DIR --trim-run DIR --values-run DIR --out doc/plots

Needs matplotlib (pip install matplotlib; drawn with its Agg backend, no display). The readers below import no
matplotlib, so their tests (tests/test_curves.py) run without it.

Reads, for DIR as `signoff sim signoff/funl.toml BENCH --corner C --out DIR` or a signoff run leaves it:
  SP/spec/sp/C/sp_mid_K.dat, sp_band_K.dat (K = 0..7; the sp bench, benches/sp.sp) at tt, ss_hot, ss_cold, ff_cold
  TRIM/spec/trim/tt/tran_wave.dat (the trim bench's search run at tt: its waveforms on a 1 ns grid)
  VALUES/spec/values.csv (signoff's figures per row and corner: rows s21 and nf at the four corners)
and writes into OUT:
  s21_codes_tt.png  S21 from 0.9 to 1.6 GHz at every tank code, tt, with f0 marked
  s11_band.png      S11 around the band (1.21 to 1.25 GHz) at every code, one panel a corner, the -8 dB limit
  trim_corners.png  S21 after trim and NF at each corner, with their limits (S21 >= 12 dB, NF <= 4.5 dB)
  search_tt.png     the trim search at tt: DETI and SMP, SAMPLE SWAP STROBE CMP DONE, the tank code B2..B0
Every input is read and checked before anything is drawn, and each PNG is drawn to a scratch file that replaces
the old one only when all four are drawn: a missing or garbled file, corner or figure exits 1 with a message and
leaves no new PNG.
"""
import argparse
import csv
import math
import os
import sys
import tempfile
import tomllib

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, ROOT)
from funl_meas.ngdata import MeasError  # noqa: E402
from funl_meas.sparams import db20, read_sp  # noqa: E402
from funl_meas import trim_bench as tb  # noqa: E402

F0 = 1.2276e9
BAND = (1.21e9, 1.25e9)
MID = (0.9e9, 1.6e9)
S11_VIEW = (1.17e9, 1.29e9)     # the band and a little around it (from the mid sweep outside the band)
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
NCODES = 8
S11_MAX_DB, S21_MIN_DB, NF_MAX_DB = -8.0, 12.0, 4.5
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
WAVE_NAMES = [n for n, _ in tb.WAVE_NODES]       # the columns of tran_wave.dat after time, in order
WAVE_STEP = 1e-9
LIMITS = os.path.join(ROOT, "signoff", "funl.limits.toml")
CORE = "extracted core"


# ---- readers (no matplotlib) ----

def need_dir(path, what):
    if not os.path.isdir(path):
        raise MeasError(f"{what}: no folder {path}")
    return path


def sp_folder(run, corner):
    return need_dir(os.path.join(run, "spec", "sp", corner), f"sp bench at {corner}")


def read_codes(folder, kind, span):
    """f and S11, S21 (complex, one row a code) of sp_KIND_K.dat for K = 0..7 in folder. Every code must sweep
    the same frequencies, covering span (Hz)."""
    f0, s11, s21 = None, [], []
    for k in range(NCODES):
        path = os.path.join(folder, f"sp_{kind}_{k}.dat")
        f, a11, a21, _, _ = read_sp(path)
        lo, hi = span
        if f[0] > lo * (1 + 1e-9) or f[-1] < hi * (1 - 1e-9):
            raise MeasError(f"{path}: sweep {f[0]:.6g} .. {f[-1]:.6g} Hz does not cover {lo:.6g} .. {hi:.6g} Hz")
        if f0 is None:
            f0 = f
        elif f.shape != f0.shape or not np.allclose(f, f0, rtol=1e-9, atol=0):
            raise MeasError(f"{path}: its frequencies differ from sp_{kind}_0.dat's")
        s11.append(a11)
        s21.append(a21)
    return f0, np.array(s11), np.array(s21)


def s11_around_band(folder):
    """S11 (dB, one row a code) over S11_VIEW: the band sweep's points inside the band, the mid sweep's outside."""
    fb, s11b, _ = read_codes(folder, "band", BAND)
    fm, s11m, _ = read_codes(folder, "mid", MID)
    out = (fm >= S11_VIEW[0]) & (fm <= S11_VIEW[1]) & ((fm < fb[0]) | (fm > fb[-1]))
    f = np.concatenate([fm[out], fb])
    order = np.argsort(f, kind="stable")
    return f[order], db20(np.concatenate([s11m[:, out], s11b], axis=1))[:, order]


def read_values(path, rows, corners=CORNERS):
    """{(row, corner): value} from signoff's values.csv for each of rows at each corner (where = the corner
    alone). Fails on a wrong header, a line of the wrong width, a wanted figure missing, given twice or not
    a finite number."""
    try:
        with open(path, newline="", encoding="utf-8") as f:
            lines = list(csv.reader(f))
    except OSError as e:
        raise MeasError(f"{path}: cannot read ({e.strerror or e})") from None
    except (UnicodeDecodeError, csv.Error) as e:
        raise MeasError(f"{path}: not a CSV file ({e})") from None
    if not lines or lines[0] != VALUES_HEADER:
        raise MeasError(f"{path}: header {lines[0] if lines else None!r}, expected {','.join(VALUES_HEADER)}")
    want = {(r, c) for r in rows for c in corners}
    got = {}
    for n, line in enumerate(lines[1:], 2):
        if len(line) != len(VALUES_HEADER):
            raise MeasError(f"{path}:{n}: {len(line)} fields, expected {len(VALUES_HEADER)}")
        key = (line[0], line[1])
        if key not in want:
            continue
        if key in got:
            raise MeasError(f"{path}:{n}: {key[0]} at {key[1]} given twice")
        try:
            v = float(line[2])
        except ValueError:
            v = math.nan
        if not math.isfinite(v):
            raise MeasError(f"{path}:{n}: {key[0]} at {key[1]} is {line[2]!r}, not a number")
        got[key] = v
    missing = [f"{r} at {c}" for r in rows for c in corners if (r, c) not in got]
    if missing:
        raise MeasError(f"{path}: no figure for {', '.join(missing)}")
    return got


def read_wave(path, t0, t1):
    """The search's waveforms (tran_wave.dat: time, then WAVE_NAMES; one time column) as (t, {name: v}). The
    grid must be 1 ns and span t0..t1 (s). Fails on a missing file, a row of the wrong width, a token that is
    not a finite number, or times off the grid."""
    ncol = 1 + len(WAVE_NAMES)
    try:
        with open(path, encoding="ascii") as f:
            text = f.read()
    except OSError as e:
        raise MeasError(f"{path}: cannot read ({e.strerror or e})") from None
    except UnicodeDecodeError:
        raise MeasError(f"{path}: not a text file") from None
    rows = []
    for n, line in enumerate(text.rstrip().splitlines(), 1):
        tok = line.split()
        if len(tok) != ncol:
            raise MeasError(f"{path}:{n}: {len(tok)} columns, expected {ncol}")
        try:
            row = [float(x) for x in tok]
        except ValueError:
            raise MeasError(f"{path}:{n}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(x) for x in row):
            raise MeasError(f"{path}:{n}: nan or inf")
        rows.append(row)
    if len(rows) < 2:
        raise MeasError(f"{path}: {len(rows)} rows, no waveform")
    a = np.array(rows)
    t = a[:, 0]
    if not np.allclose(np.diff(t), WAVE_STEP, rtol=1e-3, atol=0):
        raise MeasError(f"{path}: time is not on a {WAVE_STEP:g} s grid")
    if t[0] > t0 + WAVE_STEP or t[-1] < t1 - WAVE_STEP:
        raise MeasError(f"{path}: {t[0]:.4g} .. {t[-1]:.4g} s does not span {t0:.4g} .. {t1:.4g} s")
    return t, {name: a[:, k + 1] for k, name in enumerate(WAVE_NAMES)}


def code_of(b0, b1, b2, vdd):
    """The tank code B2..B0 at each point (each bit high above vdd/2)."""
    return sum((np.asarray(b) > vdd / 2).astype(int) << k for k, b in enumerate((b0, b1, b2)))


def corner_vdd(corner, path=LIMITS):
    """The corner's supply (V) from the locked limits file."""
    try:
        with open(path, "rb") as f:
            cfg = tomllib.load(f)
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise MeasError(f"{path}: {e}") from None
    for c in cfg.get("corner", []):
        if c.get("name") == corner:
            return float(c["vdd"])
    raise MeasError(f"{path}: no corner {corner}")


def read_all(sp_run, trim_run, values_run):
    """Everything the four plots need, checked."""
    d = {}
    tt = sp_folder(sp_run, "tt")
    f, _, s21 = read_codes(tt, "mid", MID)
    d["s21"] = (f, db20(s21))
    d["s11"] = {c: s11_around_band(sp_folder(sp_run, c)) for c in CORNERS}
    d["values"] = read_values(os.path.join(values_run, "spec", "values.csv"), ["s21", "nf"])
    wave = os.path.join(need_dir(os.path.join(trim_run, "spec", "trim", "tt"), "trim bench at tt"),
                        "tran_wave.dat")
    t_rst, t_off = tb.SEARCH.t_rst, tb.SEARCH.t_off
    d["wave"] = read_wave(wave, t_rst, t_off + tb.T_EDGE)
    d["vdd_tt"] = corner_vdd("tt")
    return d


# ---- drawing (matplotlib, Agg) ----

def figure(plt, h=4.2):
    return plt.figure(figsize=(7.0, h), dpi=100)


def save(plt, fig, path):
    """fig as a PNG of 256 colours at path (a small file: the antialiased lines of a full-colour PNG double it)."""
    import io
    from PIL import Image
    buf = io.BytesIO()
    fig.savefig(buf, format="png")
    plt.close(fig)
    buf.seek(0)
    from PIL.PngImagePlugin import PngInfo
    info = PngInfo()
    info.add_text("Comment", "Generated by doc/plots/curves.py (make plots); not edited by hand")
    Image.open(buf).convert("RGB").quantize(colors=256).save(path, format="PNG", optimize=True, pnginfo=info)


def draw_s21(plt, d, path):
    f, s21 = d["s21"]
    fig = figure(plt)
    ax = fig.add_subplot()
    for k in range(NCODES):
        ax.plot(f / 1e9, s21[k], lw=1.2, label=f"code {k}")
    ax.axvline(F0 / 1e9, color="k", ls="--", lw=0.8)
    ax.text(F0 / 1e9, ax.get_ylim()[0], " f0 = 1.2276 GHz", va="bottom", fontsize=8)
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("S21 (dB)")
    ax.set_title("S21 at every tank code B2..B0 (tt, extracted core; sp bench)", fontsize=10)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7, ncol=2, loc="upper right")
    fig.tight_layout()
    save(plt, fig, path)


def draw_s11(plt, d, path):
    fig = figure(plt, 4.6)
    axs = fig.subplots(2, 2, sharex=True, sharey=True)
    for ax, c in zip(axs.flat, CORNERS):
        f, s11 = d["s11"][c]
        for k in range(NCODES):
            ax.plot(f / 1e9, s11[k], lw=1.0, label=f"{k}")
        ax.axhline(S11_MAX_DB, color="k", ls="-.", lw=1.2)
        ax.axvspan(BAND[0] / 1e9, BAND[1] / 1e9, color="0.9", zorder=0)
        ax.set_title(c, fontsize=9)
        ax.grid(alpha=0.3)
    for ax in axs[1]:
        ax.set_xlabel("frequency (GHz)")
    for ax in axs[:, 0]:
        ax.set_ylabel("S11 (dB)")
    axs[1, 1].legend(title="code", fontsize=7, title_fontsize=7, ncol=4, loc="lower left")
    fig.suptitle("S11 at every code and corner, band shaded, limit -8 dB dash-dotted (extracted core; sp bench)",
                 fontsize=10)
    fig.tight_layout()
    save(plt, fig, path)


def draw_corners(plt, d, path):
    v = d["values"]
    x = np.arange(len(CORNERS))
    fig = figure(plt)
    a1, a2 = fig.subplots(1, 2)
    for ax, row, lim, name, bench in ((a1, "s21", S21_MIN_DB, "S21 after trim (dB)", "trim"),
                                      (a2, "nf", NF_MAX_DB, "NF (dB)", "nf")):
        y = [v[(row, c)] for c in CORNERS]
        ax.plot(x, y, "o-", color="C0")
        for xi, yi in zip(x, y):
            ax.annotate(f"{yi:.2f}", (xi, yi), textcoords="offset points", xytext=(0, 6), ha="center", fontsize=8)
        ax.axhline(lim, color="r", lw=1.0)
        ax.text(x[-1], lim, f"limit {'>=' if row == 's21' else '<='} {lim:g} dB", color="r", fontsize=8,
                ha="right", va="bottom" if row == "s21" else "top")
        lo, hi = min(y + [lim]), max(y + [lim])
        ax.set_ylim(lo - 0.15 * (hi - lo) - 0.5, hi + 0.15 * (hi - lo) + 0.5)
        ax.set_xticks(x, CORNERS)
        ax.set_xlabel("corner")
        ax.set_ylabel(name)
        ax.set_title(f"{name.split(' (')[0]} at 1.2276 GHz ({bench} bench)", fontsize=9)
        ax.grid(alpha=0.3)
    fig.suptitle("S21 after trim and NF against corner (extracted core; signoff's figures)", fontsize=10)
    fig.tight_layout()
    save(plt, fig, path)


def draw_search(plt, d, path):
    t, w = d["wave"]
    vdd = d["vdd_tt"]
    us = t * 1e6
    fig = figure(plt, 5.0)
    a1, a2, a3 = fig.subplots(3, 1, sharex=True, gridspec_kw=dict(height_ratios=[2, 2.4, 1.2]))
    a1.plot(us, w["deti"] * 1e3, lw=0.8, label="DETI (detector)")
    a1.plot(us, w["smp"] * 1e3, lw=0.8, label="SMP (held sample)")
    a1.set_ylabel("DETI, SMP (mV)")
    a1.legend(fontsize=7, loc="upper right")
    logic = ["sample", "swap", "strobe", "cmp", "done"]
    for k, n in enumerate(logic):
        off = 1.5 * (len(logic) - 1 - k)
        a2.plot(us, w[n] / vdd + off, lw=0.6, color=f"C{k + 2}")
    a2.set_yticks([1.5 * (len(logic) - 1 - k) + 0.5 for k in range(len(logic))], [n.upper() for n in logic],
                  fontsize=7)
    a2.set_ylabel("logic (0 to VDD)")
    a3.step(us, code_of(w["b0"], w["b1"], w["b2"], vdd), where="post", lw=1.0, color="k")
    a3.set_yticks(range(0, NCODES, 2))
    a3.set_ylim(-0.5, NCODES - 0.5)
    a3.set_ylabel("code B2..B0")
    a3.set_xlabel("time (us)")
    for ax in (a1, a2, a3):
        ax.axvline(tb.SEARCH.t_rst * 1e6, color="0.5", ls="--", lw=0.7)
        ax.axvline(tb.SEARCH.t_off * 1e6, color="0.5", ls="--", lw=0.7)
        ax.grid(alpha=0.3)
    a1.set_title("Trim search, RST_N release to ENCAL's fall (dashed) (tt, extracted core; trim bench)",
                 fontsize=9)
    fig.tight_layout()
    save(plt, fig, path)


PLOTS = (("s21_codes_tt.png", draw_s21), ("s11_band.png", draw_s11), ("trim_corners.png", draw_corners),
         ("search_tt.png", draw_search))


def main(argv=None):
    p = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    p.add_argument("--sp-run", required=True, help="folder holding spec/sp/CORNER/ (the four corners)")
    p.add_argument("--trim-run", required=True, help="folder holding spec/trim/tt/")
    p.add_argument("--values-run", required=True, help="folder holding spec/values.csv")
    p.add_argument("--out", required=True, help="folder for the PNGs")
    a = p.parse_args(argv)
    try:
        d = read_all(a.sp_run, a.trim_run, a.values_run)
    except MeasError as e:
        print(f"curves: {e}", file=sys.stderr)
        return 1
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    os.makedirs(a.out, exist_ok=True)
    scratch = []
    try:
        for name, draw in PLOTS:
            fd, tmp = tempfile.mkstemp(prefix=f".{name}.", suffix=".tmp", dir=a.out)
            os.close(fd)
            scratch.append((tmp, os.path.join(a.out, name)))
            draw(plt, d, tmp)
        for tmp, dst in scratch:
            os.chmod(tmp, 0o644)
            os.replace(tmp, dst)
    except Exception as e:          # a drawing failure leaves no PNG of this run behind
        for tmp, _ in scratch:
            if os.path.exists(tmp):
                os.remove(tmp)
        print(f"curves: drawing failed: {e!r}", file=sys.stderr)
        return 1
    for _, dst in scratch:
        print(f"curves: wrote {dst} ({os.path.getsize(dst) // 1024} KB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
