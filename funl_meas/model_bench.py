"""The model bench: python3 -m funl_meas.model_bench (a signoff command bench, from the project root; one corner a
call, in $SIGNOFF_DIR). Every deck gets the corner's header ($SIGNOFF_HEADER) and the cells ($SIGNOFF_NETLIST) in
front, so the drawn leaves are their extraction.

1. benches/model/core.sp: the blocks' small-signal parameters at the bias point (funl_bias sets VG and VCAS):
   M1's gm, Cgs, the rest of the gate's capacitance and its series loss with S grounded; C1, C2, OUT's load; the
   input in place (funl_esd's Cp and the gate's impedance, from which the degeneration is taken by (8)
   inverted); the drain coil in place; the drain node in place at every code with the input terminated as in the
   macro (the fixed admittance at D, the bank's step at each code, VSS's bounce against D); the drain noise
   current. The element values it needs from spice/funl_analog.spice
   and benches/board.spice are copied from a snapshot of those files, as written there.
2. benches/trim/ac.sp: the transistors' S21 at f0 at all eight codes (funl_meas.decks.ac_s21); best code.
3. The model, first pass (build/model/funl_model_run +tank_only): the load that the drain current sees at the
   best code and the gate's swing at -22 dBm.
4. benches/model/transfer.sp: the core's drain current against the gate, with D fed through that load from
   VDD + R I_D0; a polynomial of degree 5 fitted over twice the -22 dBm swing (6 dB above it).
5. The parameters to $SIGNOFF_DIR/params.txt, and the model's second pass: S21 per code, NF, P1dB, IIP3.
The low-power mode (LP high): with SIGNOFF_LP = 1 (signoff's `at = {lp = 1}`) every deck of 1., 2. and 4. runs
with `.param lp = 1` (funl_meas.decks.with_lp), so the model's bias point and the transistors' S21 are the
low-power mode's at the corner; unset, empty or 0 is the normal mode, any other value fails.
Prints ip1db_dbm, iip3_dbm (at the best code on the transistors' S21), s21_err_db (the largest |model -
transistors| over the eight codes), nf_db, best_code, s21_model_best_db, s21_tr_best_db and the parameters, each
"name = number". Exits non-zero, printing no figure, when a simulation or a measurement fails, or when the
model's binary is missing (make builds it; the bench does not).
"""
import math
import os
import re
import subprocess
import sys

import numpy as np

from .ngdata import MeasError, read_figures, read_wrdata
from .decks import ac_s21, fill_root, run_deck, snapshot, with_lp

F0 = 1.2276e9
W0 = 2 * math.pi * F0
NCODES = 8
P_FIT_DBM = -22.0          # the compression row's input power
FIT_SPAN = 2.0             # the fit window: this many times the gate's swing at -22 dBm (6 dB above it)
FIT_DEGREE = 5
N_SWEEP = 201              # points of the transfer's sweep over 1.1 fit windows each side
MODEL_BIN = "build/model/funl_model_run"
RB_OHM = 40e3              # RB (res_high_po, L 83.8 at W 0.69: spice/funl_analog.spice's note), nominal at tt
RS_OHM = 50.0              # the antenna's source resistance and the RF port's load (benches/board.spice, ac.sp)

CORE_FIGS = ["vg_v", "vcas_v", "id_a", "gm_s", "cgg_f", "r_g_ohm", "cgs_f", "gd_s", "c1_f", "cd_f", "g2_s", "c2_f",
             "cp_f", "gp_s", "zg_re_ohm", "zg_im_ohm", "gm_in_place_s", "ld_h", "rld_ohm", "idn2_a2hz"] + \
            [f"yd_code{k}_{p}" for k in range(NCODES) for p in ("re_s", "im_s")] + \
            [f"bounce_code{k}_{p}" for k in range(NCODES) for p in ("re", "im")]

# ---- element values of the hand-written top and the board ----

_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
_NUM = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?", re.I)


def spice_number(tok):
    """A SPICE number with an optional scale suffix (1.75n, 10k, 2meg, 3.5e-3) as a float."""
    m = _NUM.fullmatch(tok.strip())
    if not m:
        raise MeasError(f"{tok!r} is not a SPICE number")
    return float(m.group(1)) * _SUFFIX.get((m.group(2) or "").lower(), 1.0)


def spice_value(text, params):
    """The value of a number or a {expression} of numbers, params' names, + - * / and parentheses."""
    t = text.strip()
    if not (t.startswith("{") and t.endswith("}")):
        return spice_number(t)
    expr = t[1:-1]
    out = []
    for tok in re.findall(r"[A-Za-z_]\w*|[\d.]+(?:e[+-]?\d+)?(?:meg|[tgkmunpf])?|[-+*/()]|\s+|.", expr, re.I):
        if tok.isspace():
            continue
        if re.fullmatch(r"[-+*/()]", tok):
            out.append(tok)
        elif re.fullmatch(r"[\d.]", tok[0]):
            out.append(repr(spice_number(tok)))
        elif tok.lower() in params:
            out.append(repr(params[tok.lower()]))
        else:
            raise MeasError(f"{text!r}: {tok!r} is neither a number nor a known parameter")
    try:
        v = eval("".join(out), {"__builtins__": {}}, {})
    except (SyntaxError, ZeroDivisionError, TypeError) as e:
        raise MeasError(f"{text!r} does not evaluate ({e})") from None
    if not (isinstance(v, float) and math.isfinite(v)):
        raise MeasError(f"{text!r} is not a finite number")
    return v


def element(text, name, nodes=2):
    """The value field of element `name` (everything after its nodes), from a SPICE file's text; exactly one
    line must define it."""
    hits = [x.split() for x in text.split("\n") if x.split() and x.split()[0].lower() == name.lower()]
    if len(hits) != 1:
        raise MeasError(f"{len(hits)} lines define {name} (one is meant)")
    tok = hits[0]
    if len(tok) < nodes + 2:
        raise MeasError(f"{name}: no value after its {nodes} nodes")
    return " ".join(tok[nodes + 1:])


def params_of(text):
    """The `.param NAME = VALUE` lines of a SPICE file (simple numbers or expressions of earlier ones)."""
    out = {}
    for line in text.split("\n"):
        m = re.fullmatch(r"\s*\.param\s+(\w+)\s*=\s*(\S+)\s*", line, re.I)
        if m:
            out[m.group(1).lower()] = spice_value(m.group(2), out)
    return out


def first_value(field):
    """The resistance or inductance of a value field such as '0.16 tc1=3.5e-3 tc2=-7.5e-7' (its first word)."""
    return field.split()[0]


def deck_values(analog, board):
    """The words that core.sp leaves for the bench, from the texts of funl_analog.spice and board.spice."""
    bp = params_of(board)
    for k in ("w0", "nbond_vssi", "nbond_vss"):
        if k not in bp:
            raise MeasError(f"board.spice sets no .param {k}")
    return {
        "BOARD_PARAMS": "\n".join(f".param {k} = {bp[k]!r}" for k in ("w0", "nbond_vssi", "nbond_vss")),
        "RG_V": element(analog, "rg"), "LLS_V": element(analog, "lls"), "RLS_V": element(analog, "rls"),
        "LLD_V": element(analog, "lld"), "RLD_V": element(analog, "rld"), "LSTR_V": element(analog, "lstr"),
        "RSTR_V": element(analog, "rstr"),
        "LBGI_V": element(board, "lbgi"), "RBGI_V": element(board, "rbgi"), "LBGO_V": element(board, "lbgo"),
        "RBGO_V": element(board, "rbgo"), "LBD_V": element(board, "lbd"), "RBD_V": element(board, "rbd"),
        "CDC_V": element(board, "cdc"), "LLG_V": element(board, "llg"), "RLG_V": element(board, "rlg"),
        "LLB_V": element(board, "llb"), "RLB_V": element(board, "rlb"), "RB_V": element(analog, "xrb", nodes=3),
    }


def board_values(analog, board):
    """The model's values from the texts: rs, lg (gate coil and bond), their loss, cdc, rb, rg, rl."""
    bp = params_of(board)
    lg = spice_value(element(board, "llg"), bp) + spice_value(element(board, "llb"), bp)
    rlg = spice_value(element(board, "rlg"), bp) + spice_value(element(board, "rlb"), bp)
    return {"rs_ohm": RS_OHM, "lg_h": lg, "rlg_ohm": rlg, "cdc_f": spice_value(element(board, "cdc"), bp),
            "rb_ohm": RB_OHM, "rg_ohm": spice_value(first_value(element(analog, "rg")), {}), "rl_ohm": RS_OHM}


_WORD = re.compile(r"\b([A-Z][A-Z0-9]*_V|BOARD_PARAMS)\b")


def fill(template, vals):
    """The template with its words in capitals (NAME_V, BOARD_PARAMS) replaced; comment lines keep theirs.
    Fails on a word that vals lacks."""
    def sub(m):
        if m.group(1) not in vals:
            raise MeasError(f"no value for {m.group(1)}")
        return str(vals[m.group(1)])
    return "\n".join(x if x.lstrip().startswith("*") else _WORD.sub(sub, x) for x in template.split("\n"))


def run_text(name, template_path, vals, env, lp=False):
    """Fill a template's words and its ROOT (the run's snapshot), run it with decks.run_deck (header and cells in
    front), return the log; lp: in the low-power mode (decks.with_lp)."""
    with open(template_path) as f:
        filled = fill_root(fill(f.read(), vals), snapshot(env["SIGNOFF_DIR"], os.getcwd()))
    return run_deck(name, with_lp(filled) if lp else filled, env)


def lp_mode(env):
    """The low-power mode from SIGNOFF_LP: False when unset, empty or 0; True when 1; anything else fails."""
    tok = env.get("SIGNOFF_LP", "").strip()
    if not tok:
        return False
    try:
        x = float(tok)
    except ValueError:
        raise MeasError(f"SIGNOFF_LP={tok!r} is not 0 or 1") from None
    if x not in (0.0, 1.0):
        raise MeasError(f"SIGNOFF_LP={tok!r} is not 0 or 1")
    return x == 1.0


# ---- the parameters from the block runs ----

def degeneration(zg, gm, cgs, cgd, r_g):
    """(8) inverted: the degeneration impedance Zls that the gate sees in place, from the gate's impedance zg
    (complex, ohm; its shunt Cgd included), with Z_series = 1/(jw Cgs) + Zls (1 + gm/(jw Cgs)) + r_g."""
    y_series = 1 / zg - 1j * W0 * cgd
    if y_series == 0:
        raise MeasError("the gate's series branch has no admittance")
    a = 1j * W0 * cgs
    return (1 / y_series - r_g - 1 / a) / (1 + gm / a)


def divider_admittance(c1, c2, g2, rl, w=W0):
    """The C1/C2 divider with OUT's load, as an admittance at D."""
    z_out = 1 / (1j * w * c2 + g2 + 1 / rl)
    return 1 / (1 / (1j * w * c1) + z_out)


def block_params(fig, rl=RS_OHM):
    """The model's parameters from core.sp's figures (a dict of floats). Fails on a value that makes no sense."""
    for k in ("gm_s", "cgs_f", "cgg_f", "r_g_ohm", "c1_f", "c2_f", "ld_h", "rld_ohm", "idn2_a2hz", "cp_f"):
        if not fig[k] > 0:
            raise MeasError(f"{k} = {fig[k]!r}: must be positive")
    cgd = fig["cgg_f"] - fig["cgs_f"]
    if cgd <= 0:
        raise MeasError(f"Cgg {fig['cgg_f']:.4g} F is not above Cgs {fig['cgs_f']:.4g} F")
    zg = complex(fig["zg_re_ohm"], fig["zg_im_ohm"])
    zls = degeneration(zg, fig["gm_s"], fig["cgs_f"], cgd, fig["r_g_ohm"])
    if zls.imag <= 0:
        raise MeasError(f"the degeneration in place {zls:.4g} ohm is not inductive")
    yd = [complex(fig[f"yd_code{k}_re_s"], fig[f"yd_code{k}_im_s"]) for k in range(NCODES)]
    y_l = 1 / complex(fig["rld_ohm"], W0 * fig["ld_h"])
    y_fix = yd[0] - y_l - divider_admittance(fig["c1_f"], fig["c2_f"], fig["g2_s"], rl)
    steps = [yd[1 << b] - yd[0] for b in range(3)]
    for k in range(1, NCODES):
        if (yd[k] - yd[k - 1]).imag <= 0 and k & (k - 1) == 0:
            raise MeasError(f"code {k} adds no capacitance at D over code {k - 1}")
    sum_err = max(abs((yd[k] - yd[0] - sum(steps[b] for b in range(3) if k >> b & 1)).imag) / W0
                  for k in range(NCODES))
    p = {"vg_v": fig["vg_v"], "id_a": fig["id_a"], "gm_s": fig["gm_s"], "cgs_f": fig["cgs_f"], "cgd_f": cgd,
         "kappa": 1 / (fig["gm_s"] * fig["r_g_ohm"]), "idn2_a2hz": fig["idn2_a2hz"],
         "cp_f": fig["cp_f"], "gp_s": fig["gp_s"], "ls_h": zls.imag / W0, "rls_ohm": zls.real,
         "ld_h": fig["ld_h"], "rld_ohm": fig["rld_ohm"], "c1_f": fig["c1_f"], "c2_f": fig["c2_f"],
         "g2_s": fig["g2_s"], "cd_f": y_fix.imag / W0, "gd_s": y_fix.real}
    for k in range(1, NCODES):
        p[f"cbank{k}_f"] = (yd[k] - yd[0]).imag / W0
        p[f"gbank{k}_s"] = (yd[k] - yd[0]).real
    for k in range(NCODES):
        p[f"bounce{k}_re"] = fig[f"bounce_code{k}_re"]
        p[f"bounce{k}_im"] = fig[f"bounce_code{k}_im"]
    return p, sum_err


def fit_transfer(v, i, fit_v, degree=FIT_DEGREE):
    """Coefficients a1..a_degree (A/V^k) of i - i(0) = sum a_k v^k fitted (least squares, with a free constant)
    over |v| <= fit_v. Fails unless the window holds enough points on both sides of 0."""
    v = np.asarray(v, float)
    i = np.asarray(i, float)
    if not (fit_v > 0 and math.isfinite(fit_v)):
        raise MeasError(f"fit window {fit_v!r} V")
    sel = np.abs(v) <= fit_v * (1 + 1e-9)
    if (v[sel] < 0).sum() < degree or (v[sel] > 0).sum() < degree:
        raise MeasError(f"too few sweep points inside +-{fit_v:.4g} V on one side of the bias")
    x = v[sel] / fit_v                       # scaled for conditioning
    c = np.polynomial.polynomial.polyfit(x, i[sel], degree)
    return [float(c[k] / fit_v ** k) for k in range(1, degree + 1)]


def transistor_best(s21):
    """(best code, its S21) of the eight codes' S21; the first of equals."""
    if len(s21) != NCODES:
        raise MeasError(f"{len(s21)} codes of S21, not {NCODES}")
    k = max(range(NCODES), key=lambda c: (s21[c], -c))
    return k, s21[k]


def s21_error(model, tr):
    """The largest |model - transistors| (dB) over the codes."""
    if len(model) != len(tr) or not tr:
        raise MeasError(f"{len(model)} model codes against {len(tr)} transistor codes")
    return max(abs(m - t) for m, t in zip(model, tr))


PARAM_ORDER = ["temp_c", "vdd_v", "rs_ohm", "lg_h", "rlg_ohm", "cdc_f", "rb_ohm", "rg_ohm", "rl_ohm", "cp_f",
               "gp_s", "vg_v", "id_a", "gm_s", "cgs_f", "cgd_f", "kappa", "idn2_a2hz", "ls_h", "rls_ohm", "ld_h",
               "rld_ohm", "c1_f", "c2_f", "g2_s", "cd_f", "gd_s"] + \
              [f"{n}{k}_{u}" for k in range(1, NCODES) for n, u in (("cbank", "f"), ("gbank", "s"))] + \
              [f"bounce{k}_{u}" for k in range(NCODES) for u in ("re", "im")] + \
              ["a1_s", "a2_a_v2", "a3_a_v3", "a4_a_v4", "a5_a_v5", "fit_v"]


def write_params(path, p, note):
    """The parameters as "name = value" lines, in PARAM_ORDER, after a comment line. Fails on a missing or
    extra name or a value that is not finite."""
    if set(p) != set(PARAM_ORDER):
        raise MeasError(f"parameters missing {sorted(set(PARAM_ORDER) - set(p))}, extra {sorted(set(p) - set(PARAM_ORDER))}")
    for k in PARAM_ORDER:
        if not math.isfinite(p[k]):
            raise MeasError(f"parameter {k} = {p[k]!r}")
    with open(path, "w") as f:
        f.write(f"# {note}\n")
        for k in PARAM_ORDER:
            f.write(f"{k} = {p[k]:.9g}\n")


def run_model(params_path, code, tank_only=False, binary=MODEL_BIN):
    """Run the model's runner; its printed figures as text. Fails when the binary is missing or fails."""
    if not os.path.isfile(binary):
        raise MeasError(f"{binary} is missing: run make first (the bench does not build it)")
    cmd = [os.path.abspath(binary), f"+params={params_path}", f"+code={code}"] + (["+tank_only"] if tank_only else [])
    p = subprocess.run(cmd, capture_output=True, text=True, timeout=120)
    if p.returncode != 0 or "%Error" in p.stdout + p.stderr or "fatal" in (p.stdout + p.stderr).lower():
        raise MeasError(f"the model failed (exit {p.returncode}): {(p.stdout + p.stderr).strip()[-400:]}")
    return p.stdout


def bench(env):
    """The whole bench at one corner: the figures in print order as (name, value)."""
    root = os.getcwd()
    d = env["SIGNOFF_DIR"]
    snap = snapshot(d, root)
    with open(os.path.join(snap, "spice/funl_analog.spice")) as f:
        analog = f.read()
    with open(os.path.join(snap, "benches/board.spice")) as f:
        board = f.read()
    lp = lp_mode(env)
    # 1. the blocks
    log = run_text("core", os.path.join(root, "benches/model/core.sp"), deck_values(analog, board), env, lp)
    fig = read_figures(log, CORE_FIGS)
    p, bank_sum_err = block_params(fig)
    p.update(board_values(analog, board))
    p["temp_c"] = float(env["SIGNOFF_TEMP"])
    p["vdd_v"] = float(env["SIGNOFF_VDD"])
    # 2. the transistors' S21
    s21_tr = ac_s21(env, root, lp=lp)
    best, s21_tr_best = transistor_best(s21_tr)
    # 3. the model's first pass
    p1 = dict(p, a1_s=1.0, a2_a_v2=0.0, a3_a_v3=0.0, a4_a_v4=0.0, a5_a_v5=0.0, fit_v=1.0)
    path1 = os.path.join(d, "params_pass1.txt")
    write_params(path1, p1, "first pass of funl_meas.model_bench (no transfer fit yet): not for use")
    m1 = read_figures(run_model(path1, best, tank_only=True), ["rd_ohm", "swing22_v"])
    # 4. the transfer
    fit_v = FIT_SPAN * m1["swing22_v"]
    span = 1.1 * fit_v
    vals = {"RD_V": f"{m1['rd_ohm']:.6g}", "ID0_V": f"{p['id_a']:.6g}", "VLO_V": f"{-span:.6g}",
            "VHI_V": f"{span:.6g}", "VSTEP_V": f"{2 * span / (N_SWEEP - 1):.6g}"}
    log = run_text("transfer", os.path.join(root, "benches/model/transfer.sp"), vals, env, lp)
    tf = read_figures(log, ["vg_v", "id_bias_a", "vd_bias_v", "vd_min_v"])
    vg, (idr,) = read_wrdata(os.path.join(d, "transfer.dat"), 1, cplx=False)
    a = fit_transfer(vg - tf["vg_v"], idr, fit_v)
    p.update(a1_s=a[0], a2_a_v2=a[1], a3_a_v3=a[2], a4_a_v4=a[3], a5_a_v5=a[4], fit_v=fit_v)
    # 5. the model
    path = os.path.join(d, "params.txt")
    where = env.get("SIGNOFF_CORNER", "?") + (", LP high" if lp else "")
    write_params(path, p, f"written by python3 -m funl_meas.model_bench at {where}")
    out = run_model(path, best)
    m = read_figures(out, [f"s21_model_code{k}_db" for k in range(NCODES)] +
                     ["nf_db", "ip1db_dbm", "iip3_dbm", "rin_ohm", "req_ohm", "leq_h", "f_in_hz",
                      "q_loaded_code%d" % best, "rd_ohm", "swing22_v", "gain_ratio_22_db"])
    s21_m = [m[f"s21_model_code{k}_db"] for k in range(NCODES)]
    figs = [("ip1db_dbm", m["ip1db_dbm"]), ("iip3_dbm", m["iip3_dbm"]), ("s21_err_db", s21_error(s21_m, s21_tr)),
            ("nf_db", m["nf_db"]), ("best_code", best), ("s21_model_best_db", s21_m[best]),
            ("s21_tr_best_db", s21_tr_best), ("compression_22_db", -m["gain_ratio_22_db"]),
            ("q_loaded_best", m[f"q_loaded_code{best}"]), ("rd_best_ohm", m["rd_ohm"]),
            ("swing22_v", m["swing22_v"]), ("vd_min_v", tf["vd_min_v"]), ("rin_ohm", m["rin_ohm"]),
            ("req_ohm", m["req_ohm"]), ("leq_h", m["leq_h"]), ("f_in_hz", m["f_in_hz"]),
            ("bank_sum_err_f", bank_sum_err), ("lp_mode", int(lp))]
    figs += [(f"s21_model_code{k}_db", s21_m[k]) for k in range(NCODES)]
    figs += [(f"s21_tr_code{k}_db", s21_tr[k]) for k in range(NCODES)]
    figs += [(k, p[k]) for k in PARAM_ORDER]
    return figs


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    env = os.environ
    try:
        if argv:
            raise MeasError(f"usage: python3 -m funl_meas.model_bench (got {' '.join(argv)})")
        for k in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
            if not env.get(k):
                raise MeasError(f"{k} is not set")
        figs = bench(env)
    except (MeasError, OSError, ValueError, subprocess.TimeoutExpired) as e:
        print(f"model_bench: {e}", file=sys.stderr)
        return 1
    for name, val in figs:
        print(f"{name} = {val}" if isinstance(val, int) else f"{name} = {val:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
