"""Driver of the trim bench: python3 -m funl_meas.trim_bench (a signoff command bench, from the project root).

One corner (and mismatch sample) a call, in $SIGNOFF_DIR:
1. benches/trim/tran.sp: the whole circuit (transistors, with the trim logic in d_cosim) searches its tank code
   with the -30 dBm tone; ENCAL falls at T_OFF, after the longest search; the tone at RFOUT is then measured
   over a whole number of periods with the detector, sample and comparator off.
2. benches/trim/ac.sp: S21 at 1.2276 GHz at all eight codes (the chosen one among them).
Both decks get the corner's header ($SIGNOFF_HEADER) and the cells ($SIGNOFF_NETLIST) in front.
Prints: code, done_us (RST_N release to DONE), tone_gain_db (RFOUT tone power into 50 ohm over the 1 uW
available), s21_db (S21 at the chosen code), s21_loss_db (best of the eight codes less the chosen one).
Exits non-zero, printing no figure, when a simulation or a measurement fails.
"""
import os
import subprocess
import sys

from .ngdata import MeasError, read_figures, read_wrdata
from .sparams import loss_db
from .tone import tone, tone_gain_db

F0 = 1.2276e9
P_TONE_DBM = -30.0
R_LOAD = 50.0
T_RST = 40.2e-9           # RST_N's release (end of its edge) in tran.sp
T_OFF = 3.4e-6            # ENCAL falls: 16 settling cycles + 8 codes x 16 cycles at 20 ns = 2.88 us, plus margin
T_EDGE = 1e-9             # ENCAL's fall time
T_SETTLE = 150e-9         # after ENCAL falls: detector off, RFOUT steady
N_PERIODS = 100           # the tone window: 100 periods (81.5 ns)
NCODES = 8

# The logic in the transient deck: the pins into adc_bridge at vdd/2, the Verilator library (bit order in
# rtl/funl_trim_cosim.sv), and its outputs through dac_bridge (0.1 ns edges) onto the macro's logic pins, which
# are sky130_fd_sc_hd buffer inputs inside funl_analog: no bridge drives an analog node of the macro.
COSIM_LINES = """\
a_in [tclk rst_n encal tc2 tc1 tc0 cmp] [d_tclk d_rst_n d_encal d_tc2 d_tc1 d_tc0 d_cmp] trim_in
.model trim_in adc_bridge (in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p)
a_trim [d_tclk d_rst_n d_encal d_tc2 d_tc1 d_tc0 d_cmp]
+ [d_code2 d_code1 d_code0 d_done d_sample d_swap d_strobe] trim_logic
.model trim_logic d_cosim (simulation="ROOT/build/cosim/funl_trim_cosim.so" delay=0.3n)
a_out [d_code2 d_code1 d_code0 d_done d_sample d_swap d_strobe] [b2 b1 b0 done sample swap strobe] trim_out
.model trim_out dac_bridge (out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=0.1n t_fall=0.1n)
cl_done done 0 20f
"""


def window():
    """(t0, t1) of the tone measurement: a whole number of periods after ENCAL has fallen and settled."""
    t0 = T_OFF + T_EDGE + T_SETTLE
    return t0, t0 + N_PERIODS / F0


def code_from_bits(b0, b1, b2, vdd):
    """The tank code from the three bank pins' voltages; each must lie within 10% of a rail."""
    code = 0
    for k, v in enumerate((b0, b1, b2)):
        if v <= 0.1 * vdd:
            bit = 0
        elif v >= 0.9 * vdd:
            bit = 1
        else:
            raise MeasError(f"bank pin B{k} at {v:.3g} V is at neither rail (VDD {vdd:.3g} V)")
        code |= bit << k
    return code


def tran_figures(text, rfout_path, vdd):
    """(code, done_us, tone_gain_db) from the transient's output and its RFOUT file."""
    names = ["t_done", "done_end"] + [f"b{k}_{w}" for w in ("end", "off") for k in range(3)]
    fig = read_figures(text, names)
    code_off = code_from_bits(fig["b0_off"], fig["b1_off"], fig["b2_off"], vdd)
    code_end = code_from_bits(fig["b0_end"], fig["b1_end"], fig["b2_end"], vdd)
    if code_end != code_off:
        raise MeasError(f"CODE moved after ENCAL fell ({code_off} -> {code_end}): it must freeze")
    if fig["done_end"] < 0.9 * vdd:
        raise MeasError(f"DONE is {fig['done_end']:.3g} V at the end: the search did not finish or did not hold")
    if not (T_RST < fig["t_done"] < T_OFF):
        raise MeasError(f"DONE rose at {fig['t_done']:.4g} s, outside ({T_RST:.3g}, {T_OFF:.3g}) s")
    t, (v,) = read_wrdata(rfout_path, 1, cplx=False, increasing="nondecreasing")
    t0, t1 = window()
    amp, _, _ = tone(t, v, F0, t0, t1)
    return code_end, (fig["t_done"] - T_RST) * 1e6, tone_gain_db(amp, R_LOAD, P_TONE_DBM)


def ac_figures(text, code):
    """(s21_db at the chosen code, s21_loss_db) from the ac deck's output."""
    fig = read_figures(text, [f"s21_code{k}_db" for k in range(NCODES)])
    s21 = [fig[f"s21_code{k}_db"] for k in range(NCODES)]
    return s21[code], loss_db(s21, code)


def fill(template, root):
    t0, t1 = window()
    return (template.replace("ROOT", root)
            .replace("COSIM_LINES", COSIM_LINES.replace("ROOT", root))
            .replace("T_OFF_E", f"{T_OFF + T_EDGE:.6g}")
            .replace("T_OFF", f"{T_OFF:.6g}")
            .replace("TSTOP", f"{t1 + 5e-9:.6g}"))


def run_deck(name, template_path, env, root):
    """Write header + cells + the filled template as NAME.sp in the run folder, run ngspice, return its output."""
    d = env["SIGNOFF_DIR"]
    with open(template_path) as f:
        body = f.read()
    title, rest = body.split("\n", 1)
    deck = os.path.join(d, f"{name}.sp")
    with open(deck, "w") as f:
        f.write(f"{title}\n.include {env['SIGNOFF_HEADER']}\n.include {env['SIGNOFF_NETLIST']}\n")
        f.write(fill(rest, root))
    p = subprocess.run(["ngspice", "-b", deck], cwd=d, capture_output=True, text=True)
    log = p.stdout + p.stderr
    with open(os.path.join(d, f"{name}.log"), "w") as f:
        f.write(log)
    if p.returncode != 0:
        raise MeasError(f"ngspice failed on {name}.sp (exit {p.returncode}); see {name}.log")
    for line in log.splitlines():
        low = line.lower()
        if low.startswith("error") or "fatal" in low or "failed" in low:
            raise MeasError(f"{name}.sp: {line.strip()}")
    return log


def main():
    env = os.environ
    try:
        for k in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
            if not env.get(k):
                raise MeasError(f"{k} is not set")
        vdd = float(env["SIGNOFF_VDD"])
        root = os.getcwd()
        tran_log = run_deck("tran", os.path.join(root, "benches/trim/tran.sp"), env, root)
        code, done_us, gain = tran_figures(tran_log, os.path.join(env["SIGNOFF_DIR"], "rfout.dat"), vdd)
        ac_log = run_deck("ac", os.path.join(root, "benches/trim/ac.sp"), env, root)
        s21, loss = ac_figures(ac_log, code)
    except (MeasError, OSError, ValueError) as e:
        print(f"trim_bench: {e}", file=sys.stderr)
        return 1
    print(f"code = {code}")
    print(f"done_us = {done_us:.6g}")
    print(f"tone_gain_db = {gain:.6g}")
    print(f"s21_db = {s21:.6g}")
    print(f"s21_loss_db = {loss:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
