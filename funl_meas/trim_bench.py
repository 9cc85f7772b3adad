"""Driver of the trim benches: python3 -m funl_meas.trim_bench [--en-step | [--en-step-at C1,C2] [--no-tone-at C1]]
(signoff command
benches, from the project root). One corner (and mismatch sample) a call, in $SIGNOFF_DIR; every deck gets a header (the corner's,
$SIGNOFF_HEADER, or the nominal one below) and the cells ($SIGNOFF_NETLIST) in front.

The trim bench (no option):
1. benches/trim/tran.sp, search: the whole circuit (transistors, with the trim logic in d_cosim) searches its
   tank code with the -30 dBm tone; ENCAL falls at T_OFF, after the longest search; the tone at RFOUT is then
   measured over a whole number of periods with the detector, sample and comparator off.
2. benches/trim/ac.sp: S21 at 1.2276 GHz at all eight codes at the corner.
3. Second review, case 3 (the stored code): the search of 1. at 27 C and 1.8 V with the corner's process and
   res/cap (the header with its closing `.temp` and `.param vdd` lines replaced; at 27 C and 1.8 V the run of 1.
   is reused) gives code_nominal. A short transient at the corner's own temperature and supply then applies it
   through TC with ENCAL low and RST_N pulsed: CODE must equal TC and DONE stay low; its tone is measured.
4. Review S2: rfout_resid_dbc, what the fit of DC, the tone and 5 harmonics leaves of RFOUT over the tone window
   (RMS, as a sine's peak) against the tone; the worse of the search and the stored-code transients.
Prints: code, done_us (RST_N release to DONE), tone_gain_db (the search's tone power into 50 ohm over the 1 uW
available), tone_gain_stored_db, rfout_resid_dbc, code_nominal, s21_search_db and loss_search_db (S21 at the
searched code, and the best of the eight codes less it), s21_stored_db and loss_stored_db (the same at
code_nominal), and s21_db, s21_loss_db: the worse of the search and the stored code.

The EN-step bench (--en-step; second review, case 2): EN low at the start and high at 20 ns, RST_N held low
until 10 RB Cdc = 10 us after EN (RB 10 kohm, Cdc 100 pF), then the search as in 1., and 2. Prints code,
done_us, tone_gain_db, rfout_resid_dbc, s21_db, s21_loss_db.

Review S7 (--no-tone-at C1,C2, at the corners named): the search run of 1. with no tone and TC = 5; every
comparison ties, so CODE must stay TC and DONE low. Prints notone_code_err (1 when CODE is not TC at ENCAL's fall
or at the end), notone_done (1 when DONE rose above VDD/2) and notone_code, after the other figures.

Both in one call (--en-step-at C1,C2): the trim bench, then, at the corners named (SIGNOFF_CORNER), the EN-step
bench on the same .ac, its figures printed after the trim bench's with the prefix en_. One bench that starts
with the first rows, so that signoff does not hold the EN-step runs back until the mismatch runs are done.

ngspice runs each deck in $SIGNOFF_DIR with the deck's own `set num_threads=1` and no .spiceinit of signoff's
(a command bench gets none): the trim bench's .ac gave the sp bench's S21 at the searched code to the printed
digits at all four corners (run C5).

Options, for the records of the search's tolerance (mk/searchrecords.mk), from the environment: signoff sets
SIGNOFF_<NAME> from `signoff sim ... --at name=value`, and the records set them themselves. None is set when
signoff runs the bench of signoff/funl.toml, and then every deck is the one of the bench without options, to the
byte.
- SIGNOFF_TONE_DBM: the tone's available power in dBm (default -30); the search, the 27 C / 1.8 V search and the
  stored-code transient all use it, and the tone gains are referred to it.
- SIGNOFF_RIPPLE_MV, SIGNOFF_RIPPLE_HZ, SIGNOFF_RIPPLE_DEG: a sine ripple on VDD, its peak in mV, its frequency
  and its phase in degrees at RST_N's release (default 0), from the start of the transient to its end, in every
  search run: the corner's search, the 27 C / 1.8 V search (off tt) and the EN-step search. The stored-code run
  and the no-tone run have none. It is vkick of benches/board.spice (in series with vsup, at the board side of
  VDD's bondwire) altered to a sine before the transient; a ripple of 0 mV is no ripple.

Exits non-zero, printing no figure, when a simulation or a measurement fails, or an option does not read.
"""
import math
import os
import re
import sys
from dataclasses import dataclass, replace

from .decks import ac_s21, at_code, run_deck, snapshot
from .ngdata import MeasError, read_figures, read_wrdata
from .tone import tone, tone_gain_db, tone_residual_rms

F0 = 1.2276e9
P_TONE_DBM = -30.0
R_LOAD = 50.0
T_RST = 40.2e-9           # RST_N's release (end of its edge) in the search run
T_OFF = 3.4e-6            # ENCAL falls: 16 settling cycles + 8 codes x 16 cycles at 20 ns = 2.88 us, plus margin
T_EDGE = 1e-9             # ENCAL's fall time
T_SETTLE = 150e-9         # after ENCAL falls: detector off, RFOUT steady
N_PERIODS = 100           # the tone window: 100 periods (81.5 ns)
NCODES = 8
NHARM = 5                 # harmonics fitted with the tone (review S2's residual)
T_NOM, VDD_NOM = 27.0, 1.8  # where production trims (second review, case 3)
NOTONE_TC = 5             # review S7's run: a stored code that is neither code 0 (where the old logic ended)
                          # nor the search's result at any locked corner (3, 1, 1, 6 in run C6)
# The EN step (second review, case 2): EN rises at 20 ns (0.2 ns edge); RST_N is held low 10 RB Cdc after it.
RB, CDC = 10e3, 100e-12
T_EN = 20e-9
T_HOLD = 10 * RB * CDC    # 10 us
# The stored-code run: RST_N low from 20 to 60 ns with ENCAL low; the tone window starts T_STORED_SETTLE later.
# The operating point already holds CODE = TC (the logic's idle state); the tone at RFOUT settled within 40 ns
# at tt (0.001 dB from 42 ns to 560 ns), and 200 ns is five times that.
T_STORED_RST = 60.2e-9
T_STORED_SETTLE = 200e-9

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

# The search's waveforms for the datasheet's plot (doc/plots/curves.py), in a search run only: the nodes of
# WAVE_NODES interpolated (linearly) onto a 1 ns grid from T_WAVE0 to T_OFF_E in a plot of their own, written
# with one time column as WAVE_DAT, then the transient's plot is made current again for the measures after.
WAVE_NODES = (("deti", "v(xdut.deti)"), ("smp", "v(xdut.smp)"), ("sample", "v(sample)"), ("swap", "v(swap)"),
              ("strobe", "v(strobe)"), ("cmp", "v(cmp)"), ("b0", "v(b0)"), ("b1", "v(b1)"), ("b2", "v(b2)"),
              ("done", "v(done)"))
WAVE_PRE = 40e-9          # the waveforms start this long before RST_N's release
WAVE_STEP = "1n"


def _wave_lines():
    lines = ["set tp = $curplot"]
    lines += [f"let wv_{n} = {v}" for n, v in WAVE_NODES]
    lines += ["setplot new", "set wp = $curplot",
              f"compose wtime start=T_WAVE0 stop=T_OFF_E step={WAVE_STEP}", "setscale wtime"]
    lines += [f"let wg_{n} = interpolate({{$tp}}.wv_{n})" for n, _ in WAVE_NODES]
    lines += ["set wr_singlescale", "wrdata WAVE_DAT " + " ".join(f"wg_{n}" for n, _ in WAVE_NODES),
              "unset wr_singlescale", "setplot $tp", "destroy $wp"]
    return "\n".join(lines)


WAVE_LINES = _wave_lines()

SEARCH_MEAS = """\
meas tran m_t_done when v(done)=0.9 rise=1
echo "t_done = $&m_t_done"
let pw = -v(vdd_b)*i(vsup)
meas tran m_p_search avg pw from=100n to=T_OFF
echo "p_search = $&m_p_search"
""" + WAVE_LINES


def tone_emf(dbm):
    """The tone source's EMF peak, as the deck's text, for dbm available from 50 ohm: 20 mV peak behind 50 ohm
    is 1 uW (-30 dBm), written "20m" as the bench always has; another level sqrt(8 R P), to 9 digits; None is
    no tone ("0")."""
    if dbm is None:
        return "0"
    if not (isinstance(dbm, (int, float)) and math.isfinite(dbm)):
        raise MeasError(f"tone level {dbm!r} dBm is not a finite number")
    if dbm == P_TONE_DBM:
        return "20m"
    return f"{math.sqrt(8.0 * R_LOAD * 1e-3 * 10.0 ** (dbm / 10.0)):.9g}"


@dataclass(frozen=True)
class Ripple:
    """A sine on VDD: peak (V), frequency (Hz) and phase (degrees) at RST_N's release of the run."""
    peak: float
    freq: float
    phase_deg: float = 0.0

    def __post_init__(self):
        for name, x in (("peak", self.peak), ("frequency", self.freq), ("phase", self.phase_deg)):
            if isinstance(x, bool) or not (isinstance(x, (int, float)) and math.isfinite(x)):
                raise MeasError(f"ripple {name} {x!r} is not a finite number")
        if self.peak <= 0 or self.freq <= 0:
            raise MeasError(f"ripple of {self.peak!r} V at {self.freq!r} Hz: both must be above 0")

    def alter_line(self, t_ref):
        """The control line that makes vkick (benches/board.spice) this sine, of phase_deg at t_ref: ngspice's
        sin(VO VA FREQ TD THETA PHASE) with TD = 0 runs from the start, so its phase at 0 is set back by
        360 f t_ref."""
        ph0 = (self.phase_deg - 360.0 * self.freq * t_ref) % 360.0
        return f"alter @vkick[sin] = [ 0 {self.peak:.6g} {self.freq:.6g} 0 0 {ph0:.6g} ]"


@dataclass(frozen=True)
class Run:
    """One transient of tran.sp: its sources, RST_N's release t_rst, t_off (ENCAL's fall in a search, the
    window's start in the stored run), the tone window, the tone's level (dBm available; None: no tone) and a
    ripple on VDD (None: none)."""
    en: str
    rst: str
    encal: str
    tc: int
    t_rst: float
    t_off: float
    search: bool
    tone_dbm: float = P_TONE_DBM
    ripple: Ripple = None

    @property
    def tone(self):
        """The tone's EMF peak as the deck's text (tone_emf)."""
        return tone_emf(self.tone_dbm)

    def window(self):
        t0 = self.t_off + T_EDGE + T_SETTLE if self.search else self.t_off
        return t0, t0 + N_PERIODS / F0

    def tstop(self):
        return self.window()[1] + 5e-9

    def t_end(self):
        """Where the end values are read: 1 ns before TSTOP (a `meas ... at=TSTOP` can fall past the last
        point that ngspice prints, and fails)."""
        return self.tstop() - 1e-9


def pwl_step(t, edge=0.2e-9):
    """A PWL source that rises from 0 to vdd at t (its edge ending at t + edge)."""
    return f"pwl(0 0 {t:.6g} 0 {t + edge:.6g} {{vdd}})"


SEARCH = Run(en="{vdd}", rst=pwl_step(T_RST - 0.2e-9), encal=f"pwl(0 {{vdd}} {T_OFF:.6g} {{vdd}} "
             f"{T_OFF + T_EDGE:.6g} 0)", tc=4, t_rst=T_RST, t_off=T_OFF, search=True)


def en_step_run():
    """The EN-step search: EN rises at T_EN; RST_N is released T_HOLD after EN's edge; the rest as SEARCH."""
    t_rst = T_EN + 0.2e-9 + T_HOLD + 0.2e-9
    t_off = t_rst + (T_OFF - T_RST)
    return Run(en=pwl_step(T_EN), rst=pwl_step(t_rst - 0.2e-9),
               encal=f"pwl(0 {{vdd}} {t_off:.6g} {{vdd}} {t_off + T_EDGE:.6g} 0)",
               tc=4, t_rst=t_rst, t_off=t_off, search=True)


def stored_run(tc):
    """The stored-code transient: TC = tc, ENCAL low, RST_N pulsed low from 20 to 60 ns."""
    if isinstance(tc, bool) or not (isinstance(tc, int) and 0 <= tc < NCODES):
        raise MeasError(f"stored code {tc!r} is not 0..{NCODES - 1}")
    return Run(en="{vdd}", rst="pwl(0 {vdd} 20n {vdd} 20.2n 0 60n 0 60.2n {vdd})", encal="0", tc=tc,
               t_rst=T_STORED_RST, t_off=T_STORED_RST + T_STORED_SETTLE, search=False)


def notone_run(tc=NOTONE_TC):
    """Review S7: the search run of SEARCH with no tone at all, TC = tc; every comparison must tie."""
    return Run(en=SEARCH.en, rst=SEARCH.rst, encal=SEARCH.encal, tc=tc, t_rst=T_RST, t_off=T_OFF, search=False,
               tone_dbm=None)


def window(run=SEARCH):
    """(t0, t1) of the tone measurement: a whole number of periods after ENCAL has fallen and settled."""
    return run.window()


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


def resid_dbc(t, v, t0, t1):
    """(tone amplitude, rfout_resid_dbc) over [t0, t1]: 20 log10(sqrt(2) x the residual RMS / the tone's peak),
    the residual being what the fit of DC, the tone and NHARM harmonics leaves (review S2); a sine of peak B
    off f0 and its harmonics reads 20 log10(B / A)."""
    amp, _, _ = tone(t, v, F0, t0, t1, nharm=NHARM)
    res = tone_residual_rms(t, v, F0, t0, t1, nharm=NHARM)
    if not (math.isfinite(amp) and amp > 0):
        raise MeasError(f"tone amplitude {amp!r}: no tone to refer the residual to")
    if not (math.isfinite(res) and res > 0):
        raise MeasError(f"residual {res!r}: not a finite positive RMS")
    return amp, 20.0 * math.log10(math.sqrt(2.0) * res / amp)


def tran_figures(text, rfout_path, vdd, run=SEARCH):
    """(code, done_us, tone_gain_db, rfout_resid_dbc) from a search transient's output and its RFOUT file."""
    names = ["t_done", "done_end"] + [f"b{k}_{w}" for w in ("end", "off") for k in range(3)]
    fig = read_figures(text, names)
    code_off = code_from_bits(fig["b0_off"], fig["b1_off"], fig["b2_off"], vdd)
    code_end = code_from_bits(fig["b0_end"], fig["b1_end"], fig["b2_end"], vdd)
    if code_end != code_off:
        raise MeasError(f"CODE moved after ENCAL fell ({code_off} -> {code_end}): it must freeze")
    if fig["done_end"] < 0.9 * vdd:
        raise MeasError(f"DONE is {fig['done_end']:.3g} V at the end: the search did not finish or did not hold")
    if not (run.t_rst < fig["t_done"] < run.t_off):
        raise MeasError(f"DONE rose at {fig['t_done']:.4g} s, outside ({run.t_rst:.4g}, {run.t_off:.4g}) s")
    t, (v,) = read_wrdata(rfout_path, 1, cplx=False, increasing="nondecreasing")
    t0, t1 = run.window()
    amp, resid = resid_dbc(t, v, t0, t1)
    return code_end, (fig["t_done"] - run.t_rst) * 1e6, tone_gain_db(amp, R_LOAD, run.tone_dbm), resid


def stored_figures(text, rfout_path, vdd, tc, run=None):
    """(tone_gain_db, rfout_resid_dbc) of the stored-code transient; CODE must be TC (tc) at the window's
    start and at the end, and DONE low from RST_N's release on."""
    run = stored_run(tc) if run is None else run
    names = ["done_end", "done_max"] + [f"b{k}_{w}" for w in ("end", "off") for k in range(3)]
    fig = read_figures(text, names)
    for w in ("off", "end"):
        code = code_from_bits(fig[f"b0_{w}"], fig[f"b1_{w}"], fig[f"b2_{w}"], vdd)
        if code != tc:
            raise MeasError(f"CODE is {code} at the {'window' if w == 'off' else 'end'}, not TC = {tc}")
    if fig["done_max"] > 0.1 * vdd or fig["done_end"] > 0.1 * vdd:
        raise MeasError(f"DONE reached {fig['done_max']:.3g} V after RST_N's pulse with ENCAL low: it must "
                        "stay low")
    t, (v,) = read_wrdata(rfout_path, 1, cplx=False, increasing="nondecreasing")
    t0, t1 = run.window()
    amp, resid = resid_dbc(t, v, t0, t1)
    return tone_gain_db(amp, R_LOAD, run.tone_dbm), resid


def notone_figures(text, vdd, tc):
    """Review S7, from the no-tone run's output: (notone_code_err, notone_done). notone_code_err is 1 when CODE
    differs from TC (tc) at ENCAL's fall or at the end, else 0; notone_done is 1 when DONE rose above VDD/2
    at any time after RST_N's release, else 0. Bank pins off the rails, or a missing figure, fail."""
    names = ["done_end", "done_max"] + [f"b{k}_{w}" for w in ("end", "off") for k in range(3)]
    fig = read_figures(text, names)
    codes = [code_from_bits(fig[f"b0_{w}"], fig[f"b1_{w}"], fig[f"b2_{w}"], vdd) for w in ("off", "end")]
    err = 0 if codes == [tc, tc] else 1
    done = 1 if max(fig["done_max"], fig["done_end"]) > 0.5 * vdd else 0
    return err, done


def notone(env, root, vdd):
    """Review S7's transient at this corner: [(notone_code_err, .), (notone_done, .), (notone_code, .)]."""
    run = notone_run()
    log = run_template("tran_notone", os.path.join(root, "benches/trim/tran.sp"), env, root, run=run)
    err, done = notone_figures(log, vdd, run.tc)
    fig = read_figures(log, ["b0_end", "b1_end", "b2_end"])
    code = code_from_bits(fig["b0_end"], fig["b1_end"], fig["b2_end"], vdd)
    return [("notone_code_err", err), ("notone_done", done), ("notone_code", code)]


def worse(search, stored):
    """The worse of two (s21_db, loss_db) pairs, each figure on its own: (lower S21, higher loss)."""
    return min(search[0], stored[0]), max(search[1], stored[1])


_TEMP = re.compile(r"\.temp\s+(\S+)\s*", re.I)
_VDD = re.compile(r"\.param\s+vdd\s*=\s*(\S+)\s*", re.I)


def _number(tok, what):
    """tok as a finite float; else fails, naming what (e.g. "header: .temp" or "SIGNOFF_TONE_DBM")."""
    try:
        x = float(tok)
    except ValueError:
        raise MeasError(f"{what} {tok!r} is not a number") from None
    if not math.isfinite(x):
        raise MeasError(f"{what} {tok!r} is not finite")
    return x


def nominal_header(text, temp=T_NOM, vdd=VDD_NOM):
    """The corner's header with its `.temp T` and `.param vdd=V` lines set to temp and vdd (the process, res/cap,
    mismatch lines and any parameters of the corner's own kept). Returns (header, t, v, same): t and v the
    corner's, same when they already equal temp and vdd (the corner's own run serves). Fails unless the header
    sets each exactly once, by a line that reads as a number."""
    lines = text.rstrip("\n").split("\n")
    it = [k for k, x in enumerate(lines) if x.strip().lower().startswith(".temp")]
    iv = [k for k, x in enumerate(lines) if re.match(r"\.param\s+vdd\s*=", x.strip(), re.I)]
    if len(it) != 1 or len(iv) != 1:
        raise MeasError(f"header sets .temp {len(it)} times and vdd {len(iv)} times (once each is meant)")
    mt, mv = _TEMP.fullmatch(lines[it[0]].strip()), _VDD.fullmatch(lines[iv[0]].strip())
    if not (mt and mv):
        raise MeasError(f"header's .temp or vdd line does not read: {lines[it[0]]!r}, {lines[iv[0]]!r}")
    t, v = _number(mt.group(1), "header: .temp"), _number(mv.group(1), "header: vdd")
    lines[it[0]], lines[iv[0]] = f".temp {temp:g}", f".param vdd={vdd:g}"
    same = abs(t - temp) < 1e-9 and abs(v - vdd) < 1e-9
    return "\n".join(lines) + "\n", t, v, same


_TOKEN = re.compile(r"\b(ROOT|TONE_AMP|COSIM_LINES|SEARCH_MEAS|EN_WAVE|RST_WAVE|ENCAL_WAVE|TC[012]_V|T_RST|T_OFF_E|T_OFF|"
                    r"TSTOP|T_END|RFOUT_DAT|WAVE_DAT|T_WAVE0|RIPPLE_ALTER)\b")


def fill(template, root, run=SEARCH, rfout="rfout.dat", src=None, wave="wave.dat"):
    """The template with its tokens filled for run (ac.sp uses ROOT alone); RFOUT is written to rfout, and a
    search run's waveforms to wave. src, if given, stands for ROOT in the decks' includes (a snapshot of the
    hand-SPICE files); the cosim library is always root's. A line that holds RIPPLE_ALTER alone becomes the
    ripple's alter line, or is dropped when the run has no ripple (the deck is then the bench's of old)."""
    if run.ripple is None:
        template = "\n".join(x for x in template.split("\n") if x.strip() != "RIPPLE_ALTER")
    vals = {"RIPPLE_ALTER": run.ripple.alter_line(run.t_rst) if run.ripple else "* (no ripple)",
            "ROOT": src or root, "RFOUT_DAT": rfout, "WAVE_DAT": wave,
            "T_WAVE0": f"{max(0.0, run.t_rst - WAVE_PRE):.6g}", "COSIM_LINES": COSIM_LINES.replace("ROOT", root),
            "SEARCH_MEAS": SEARCH_MEAS if run.search else "* (no search in this run)",
            "EN_WAVE": run.en, "RST_WAVE": run.rst, "ENCAL_WAVE": run.encal,
            "T_RST": f"{run.t_rst:.6g}", "T_OFF_E": f"{run.t_off + T_EDGE:.6g}", "T_OFF": f"{run.t_off:.6g}",
            "TSTOP": f"{run.tstop():.6g}", "T_END": f"{run.t_end():.6g}", "TONE_AMP": run.tone}
    for k in range(3):
        vals[f"TC{k}_V"] = "{vdd}" if run.tc >> k & 1 else "0"
    def sub(text):
        # comment lines keep their words: a token there names a field, and a filled one could break the line
        return "\n".join(x if x.lstrip().startswith("*") else _TOKEN.sub(lambda m: vals[m.group(1)], x)
                         for x in text.split("\n"))
    return sub(sub(template))   # twice: the tokens inside SEARCH_MEAS


def run_template(name, template_path, env, root, run=SEARCH, header=None):
    """benches/trim/tran.sp (or another template of this bench) filled for run, on the run's snapshot of the
    hand-SPICE files, as NAME.sp in the run folder (decks.run_deck: the header and the cells in front); RFOUT goes
    to NAME_rfout.dat and a search run's waveforms to NAME_wave.dat. Returns ngspice's output."""
    with open(template_path) as f:
        body = f.read()
    title, rest = body.split("\n", 1)
    text = title + "\n" + fill(rest, root, run, rfout=f"{name}_rfout.dat",
                                src=snapshot(env["SIGNOFF_DIR"], root), wave=f"{name}_wave.dat")
    return run_deck(name, text, env, header=header)


@dataclass(frozen=True)
class Options:
    """The bench's options (module docstring): the tone's level (dBm available) and a ripple on VDD in the
    searches (None: none)."""
    tone_dbm: float = P_TONE_DBM
    ripple: Ripple = None

    def search(self, run):
        """run with the tone's level and the ripple."""
        return replace(run, tone_dbm=self.tone_dbm, ripple=self.ripple)


def _env_number(env, name):
    """The environment's number under name (None when unset or empty)."""
    tok = env.get(name, "").strip()
    return _number(tok, name) if tok else None


def options_from_env(env):
    """Options from SIGNOFF_TONE_DBM, SIGNOFF_RIPPLE_MV, SIGNOFF_RIPPLE_HZ and SIGNOFF_RIPPLE_DEG (each unset or
    empty: its default). A ripple needs its peak and its frequency; a phase or frequency with no peak, or a
    peak with no frequency, fails; a peak of 0 is no ripple."""
    dbm = _env_number(env, "SIGNOFF_TONE_DBM")
    mv, hz, deg = (_env_number(env, f"SIGNOFF_RIPPLE_{k}") for k in ("MV", "HZ", "DEG"))
    ripple = None
    if mv is None:
        if hz is not None or deg is not None:
            raise MeasError("SIGNOFF_RIPPLE_HZ or _DEG set with no SIGNOFF_RIPPLE_MV")
    elif mv < 0:
        raise MeasError(f"SIGNOFF_RIPPLE_MV={mv:g}: a peak is not negative")
    elif mv > 0:
        if hz is None:
            raise MeasError("SIGNOFF_RIPPLE_MV set with no SIGNOFF_RIPPLE_HZ")
        ripple = Ripple(mv * 1e-3, hz, 0.0 if deg is None else deg)
    return Options(P_TONE_DBM if dbm is None else dbm, ripple)


def trim(env, root, vdd, with_ac=False, opts=Options()):
    """The trim bench: the figures, in print order, as (name, value); with_ac: also S21 at the eight codes.
    opts: the tone's level in every run, the ripple in the two searches."""
    d = env["SIGNOFF_DIR"]
    # case 3: the header of the search at 27 C and 1.8 V with the corner's process and res/cap
    with open(env["SIGNOFF_HEADER"]) as f:
        nom, t, v, same = nominal_header(f.read())
    if abs(v - vdd) > 1e-9:
        raise MeasError(f"the header's vdd {v:g} differs from SIGNOFF_VDD {vdd:g}")
    if env.get("SIGNOFF_TEMP") and abs(t - float(env["SIGNOFF_TEMP"])) > 1e-9:
        raise MeasError(f"the header's .temp {t:g} differs from SIGNOFF_TEMP {env['SIGNOFF_TEMP']}")
    tran = os.path.join(root, "benches/trim/tran.sp")
    search_run = opts.search(SEARCH)
    log = run_template("tran", tran, env, root, run=search_run)
    code, done_us, gain, resid = tran_figures(log, os.path.join(d, "tran_rfout.dat"), vdd, search_run)
    s21 = ac_s21(env, root)
    if same:                    # 27 C and 1.8 V: the corner's own search serves
        code_nom = code
    else:
        hdr = os.path.join(d, "header_nominal.spice")
        with open(hdr, "w") as f:
            f.write(nom)
        log = run_template("tran_nominal", tran, env, root, run=search_run, header=hdr)
        code_nom = tran_figures(log, os.path.join(d, "tran_nominal_rfout.dat"), VDD_NOM, search_run)[0]
    st = replace(stored_run(code_nom), tone_dbm=opts.tone_dbm)
    log = run_template("tran_stored", tran, env, root, run=st)
    gain_st, resid_st = stored_figures(log, os.path.join(d, "tran_stored_rfout.dat"), vdd, code_nom, st)
    search, stored = at_code(s21, code), at_code(s21, code_nom)
    s21_w, loss_w = worse(search, stored)
    figs = [("code", code), ("done_us", done_us), ("tone_gain_db", gain), ("tone_gain_stored_db", gain_st),
            ("rfout_resid_dbc", max(resid, resid_st)), ("code_nominal", code_nom),
            ("s21_search_db", search[0]), ("loss_search_db", search[1]),
            ("s21_stored_db", stored[0]), ("loss_stored_db", stored[1]),
            ("s21_db", s21_w), ("s21_loss_db", loss_w)]
    return (figs, s21) if with_ac else figs


def en_step(env, root, vdd, s21_all=None, opts=Options()):
    """The EN-step bench: the figures, in print order, as (name, value). s21_all: the corner's S21 at the eight
    codes when the trim bench has just run .ac at the same corner (else .ac runs here). opts: the tone's level
    and the ripple."""
    run = opts.search(en_step_run())
    log = run_template("tran_en", os.path.join(root, "benches/trim/tran.sp"), env, root, run=run)
    code, done_us, gain, resid = tran_figures(log, os.path.join(env["SIGNOFF_DIR"], "tran_en_rfout.dat"), vdd,
                                              run)
    if s21_all is None:
        s21_all = ac_s21(env, root)
    s21, loss = at_code(s21_all, code)
    return [("code", code), ("done_us", done_us), ("tone_gain_db", gain), ("rfout_resid_dbc", resid),
            ("s21_db", s21), ("s21_loss_db", loss)]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    env = os.environ
    try:
        en_at = None
        notone_at = []
        kv = dict(zip(argv[0::2], argv[1::2])) if len(argv) % 2 == 0 else None
        if argv in ([], ["--en-step"]):
            pass
        elif kv and set(kv) <= {"--en-step-at", "--no-tone-at"} and len(kv) * 2 == len(argv):
            for k, v in kv.items():
                cs = [c for c in v.split(",") if c]
                if not cs:
                    raise MeasError(f"{k} needs at least one corner")
                if k == "--en-step-at":
                    en_at = cs
                else:
                    notone_at = cs
            en_at = en_at or []
        else:
            raise MeasError("usage: python3 -m funl_meas.trim_bench [--en-step | [--en-step-at C1,C2] "
                            f"[--no-tone-at C1,C2]] (got {' '.join(argv)})")
        for k in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
            if not env.get(k):
                raise MeasError(f"{k} is not set")
        vdd = float(env["SIGNOFF_VDD"])
        opts = options_from_env(env)
        root = os.getcwd()
        if argv == ["--en-step"]:
            figs = en_step(env, root, vdd, opts=opts)
        elif en_at is None:
            figs = trim(env, root, vdd, opts=opts)
        else:
            if not env.get("SIGNOFF_CORNER"):
                raise MeasError("SIGNOFF_CORNER is not set")
            figs, s21_all = trim(env, root, vdd, with_ac=True, opts=opts)
            if env["SIGNOFF_CORNER"] in en_at:
                figs += [("en_" + n, v) for n, v in en_step(env, root, vdd, s21_all, opts)]
            if env["SIGNOFF_CORNER"] in notone_at:
                figs += notone(env, root, vdd)
    except (MeasError, OSError, ValueError) as e:
        print(f"trim_bench: {e}", file=sys.stderr)
        return 1
    for name, val in figs:
        print(f"{name} = {val}" if isinstance(val, int) else f"{name} = {val:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
