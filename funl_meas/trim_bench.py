"""Driver of the trim benches: python3 -m funl_meas.trim_bench [--en-step | [--en-step-at C1,C2] [--no-tone-at C1]
[--mode-change-at C1]]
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
5. The low-power mode (the plan's "Power-down and low-power modes"): ac.sp again with LP high (.param lp = 1);
   the normal mode's codes of 1. and 3. there: lp_s21_search_db, lp_loss_search_db, lp_s21_stored_db,
   lp_loss_stored_db, and lp_s21_db, lp_s21_loss_db, the worse of the two (the loss against the best of the
   eight codes in the low-power mode).

The EN-step bench (--en-step; second review, case 2): EN low at the start and high at 20 ns, RST_N held low
until 10 RB Cdc = 10 us after EN (RB 40 kohm, Cdc 25 pF), TC = the stored code (code_nominal of 3.; 4 when the
bench runs alone), then the search as in 1., and 2. Prints code, done_us, tone_gain_db, rfout_resid_dbc, s21_db,
s21_loss_db, and the wake-up (the plan's "Power-down and low-power modes"), read from the hold, where CODE is
TC: the tone's gain in windows of WAKE_PERIODS periods from EN's edge to RST_N's release against its final value
(the last N_PERIODS periods before the release, 10 RB Cdc after EN): wake_us, from EN's edge to the end of the
last window more than 0.5 dB from it; wake_final_db, that final gain; wake_5us_err_db, the largest deviation in
the windows that start 5 us or more after EN's edge.

Review S7 (--no-tone-at C1,C2, at the corners named): the search run of 1. with no tone and TC = 5; every
comparison ties, so CODE must stay TC and DONE low. Prints notone_code_err (1 when CODE is not TC at ENCAL's fall
or at the end), notone_done (1 when DONE rose above VDD/2) and notone_code, after the other figures.

The mode change (--mode-change-at C1, at the corners named; the plan's "Power-down and low-power modes"): the
stored-code transient of 3. (TC = code_nominal, ENCAL low, RST_N pulsed) with LP high from T_LP_UP to T_LP_DOWN
and low again to T_LP_END. The tone's gain in windows of WAKE_PERIODS periods after each edge against its final
value in that mode: one exponential fitted to the windows of the last T_TAIL before the next edge or the end and
extrapolated (tail_final; 3 us is about three of RB Cdc, and the end value alone would read about 0.15 dB short).
Prints mode_up_us, mode_down_us (from the edge to the end of the last window more than 0.5 dB from the final
value), mode_settle_us (the larger), mode_lp_gain_db and mode_normal_gain_db (the final values),
mode_up_tau_us and mode_down_tau_us (the fitted time constants; 0 for a tail flat within 0.01 dB), and
mode_code_moved: 1 when a bank pin left its rail (10% of VDD) from RST_N's release to the end or CODE is not TC,
else 0.

Both in one call (--en-step-at C1,C2): the trim bench, then, at the corners named (SIGNOFF_CORNER), the EN-step
bench on the same .ac, its figures printed after the trim bench's with the prefix en_. One bench that starts
with the first rows, so that signoff does not hold the EN-step runs back until the mismatch runs are done. The
EN step, the run with no tone and the mode change, where named, run at once after the trim bench (beside), each
in a folder of its own in the run folder (en/, notone/, mode/), one ngspice each; their figures follow in that
order.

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
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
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
# The wake-up and the mode change: the tone's gain in windows of WAKE_PERIODS periods (16.3 ns), against the
# final value, must come within WAKE_DB.
WAKE_PERIODS = 20
WAKE_DB = 0.5
T_WAKE_LATE = 5e-6        # wake_5us_err_db: the windows that start this long after EN's edge or later
# The mode change: LP rises at T_LP_UP and falls at T_LP_DOWN; the run ends at T_LP_END (3 us in each mode, the
# 2 us aim with 1 us for the final value).
T_LP_UP = 0.3e-6
T_LP_DOWN = 3.3e-6
T_LP_END = 6.3e-6
T_LP_EDGE = 1e-9
# Each mode's final gain in the mode change: one exponential fitted to the windows of the last T_TAIL of its 3 us
# (RB Cdc is 1 us, so 3 us leaves about 5% of the step; a scratch run at tt settled with tau about 1.2 us).
T_TAIL = 1.5e-6
TAU_GRID = (0.05e-6, 20e-6, 600)   # tau from 0.05 to 20 us, 600 steps on a log scale
TAIL_FLAT_DB = 0.01
TAIL_RMS_DB = 0.02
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
    lp_high: float = None     # the mode-change run: LP toggled to this level in V (MODE_ALTER, MODE_MEAS)

    @property
    def mode(self):
        return self.lp_high is not None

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


def _check_code(tc):
    if isinstance(tc, bool) or not (isinstance(tc, int) and 0 <= tc < NCODES):
        raise MeasError(f"stored code {tc!r} is not 0..{NCODES - 1}")


def en_step_run(tc=4):
    """The EN-step search: EN rises at T_EN; RST_N is released T_HOLD after EN's edge; TC = tc (the stored code,
    CODE during the hold); the rest as SEARCH."""
    _check_code(tc)
    t_rst = T_EN + 0.2e-9 + T_HOLD + 0.2e-9
    t_off = t_rst + (T_OFF - T_RST)
    return Run(en=pwl_step(T_EN), rst=pwl_step(t_rst - 0.2e-9),
               encal=f"pwl(0 {{vdd}} {t_off:.6g} {{vdd}} {t_off + T_EDGE:.6g} 0)",
               tc=tc, t_rst=t_rst, t_off=t_off, search=True)


def stored_run(tc):
    """The stored-code transient: TC = tc, ENCAL low, RST_N pulsed low from 20 to 60 ns."""
    _check_code(tc)
    return Run(en="{vdd}", rst="pwl(0 {vdd} 20n {vdd} 20.2n 0 60n 0 60.2n {vdd})", encal="0", tc=tc,
               t_rst=T_STORED_RST, t_off=T_STORED_RST + T_STORED_SETTLE, search=False)


def mode_run(tc, vdd):
    """The mode change: the stored-code transient (TC = tc) with LP high (vdd) from T_LP_UP to T_LP_DOWN, low
    again to T_LP_END; its tone window (for stored_figures) is the last N_PERIODS periods before T_LP_END."""
    if not (isinstance(vdd, (int, float)) and 0 < vdd < 5):
        raise MeasError(f"LP's high level {vdd!r} V")
    return replace(stored_run(tc), t_off=T_LP_END - N_PERIODS / F0 - 2e-9, lp_high=float(vdd))


MODE_ALTER = (f"alter @vlp[pwl] = [ 0 0 {T_LP_UP:.6g} 0 {T_LP_UP + T_LP_EDGE:.6g} VDD_NUM "
              f"{T_LP_DOWN:.6g} VDD_NUM {T_LP_DOWN + T_LP_EDGE:.6g} 0 ]")
MODE_MEAS = "\n".join(f"meas tran m_b{k}_{w} {w} v(b{k}) from=T_RST to=T_END\necho \"b{k}_{w} = $&m_b{k}_{w}\""
                      for k in range(3) for w in ("min", "max"))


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


def window_gains(t, v, t0, t1, tone_dbm, periods=WAKE_PERIODS):
    """The tone's gain (dB) in consecutive windows of periods periods from t0 while they end by t1: a list of
    (window end, gain)."""
    out = []
    w = periods / F0
    k = 0
    while t0 + (k + 1) * w <= t1:
        a, _, _ = tone(t, v, F0, t0 + k * w, t0 + (k + 1) * w, nharm=NHARM)
        if not (math.isfinite(a) and a > 0):
            raise MeasError(f"no tone in the window at {t0 + k * w:.6g} s")
        out.append((t0 + (k + 1) * w, tone_gain_db(a, R_LOAD, tone_dbm)))
        k += 1
    if len(out) < 2:
        raise MeasError(f"{t0:.6g} .. {t1:.6g} s holds fewer than two windows of {periods} periods")
    return out


def tail_final(gains, t_from):
    """The final value of a gain that settles as one exponential, from the windows (end, gain) that end at t_from
    or later: g = g_inf + A exp(-(t - t_from) / tau) fitted by least squares (tau on a log grid of TAU_GRID, g_inf
    and A linear). Returns (g_inf, tau in s, or None when the tail is flat within TAIL_FLAT_DB and its mean is
    taken). Fails on fewer than 8 windows, a tau at the grid's end (not one exponential) or an RMS misfit over
    TAIL_RMS_DB."""
    tail = [(te, g) for te, g in gains if te >= t_from]
    if len(tail) < 8:
        raise MeasError(f"{len(tail)} windows after {t_from:.6g} s: too few to fit the tail")
    te = [x[0] - t_from for x in tail]
    g = [x[1] for x in tail]
    if max(g) - min(g) < TAIL_FLAT_DB:
        return sum(g) / len(g), None
    best = None
    for k in range(TAU_GRID[2] + 1):
        tau = TAU_GRID[0] * (TAU_GRID[1] / TAU_GRID[0]) ** (k / TAU_GRID[2])
        e = [math.exp(-x / tau) for x in te]
        n, se, see = len(e), sum(e), sum(x * x for x in e)
        sg, seg = sum(g), sum(a * b for a, b in zip(e, g))
        det = n * see - se * se
        if det <= 0:
            continue
        g_inf = (see * sg - se * seg) / det
        amp = (n * seg - se * sg) / det
        rss = sum((gi - g_inf - amp * ei) ** 2 for gi, ei in zip(g, e))
        if best is None or rss < best[0]:
            best = (rss, k, g_inf, tau)
    rss, k, g_inf, tau = best
    if k in (0, TAU_GRID[2]):
        raise MeasError(f"the tail after {t_from:.6g} s fits tau at the grid's end ({tau:.3g} s): not one exponential")
    if math.sqrt(rss / len(g)) > TAIL_RMS_DB:
        raise MeasError(f"the tail after {t_from:.6g} s leaves {math.sqrt(rss / len(g)):.3g} dB RMS off one "
                        "exponential")
    return g_inf, tau


def settling(t, v, t_edge, t_next, tone_dbm, late=None, tail=None):
    """After an edge at t_edge (its end), up to t_next: (settling time in s from t_edge to the end of the last
    window more than WAKE_DB from the final gain, the final gain in dB, the largest deviation in the windows that
    start at t_edge + late or after, or None, and the tail's tau in s or None). The final gain: with tail None,
    the tone in the last N_PERIODS periods ending 2 ns before t_next; with tail (s), tail_final over the windows
    of the last tail seconds before it."""
    t_fin1 = t_next - 2e-9
    t_fin0 = t_fin1 - N_PERIODS / F0
    if t_fin0 < t_edge:
        raise MeasError(f"the final window starts at {t_fin0:.6g} s, before the edge at {t_edge:.6g} s")
    gains = window_gains(t, v, t_edge, t_fin1, tone_dbm)
    tau = None
    if tail is None:
        a, _, _ = tone(t, v, F0, t_fin0, t_fin1, nharm=NHARM)
        if not (math.isfinite(a) and a > 0):
            raise MeasError(f"no tone in the final window before {t_next:.6g} s")
        final = tone_gain_db(a, R_LOAD, tone_dbm)
    else:
        final, tau = tail_final(gains, t_fin1 - tail)
    off = [te for te, g in gains if abs(g - final) > WAKE_DB]
    settle = (max(off) - t_edge) if off else 0.0
    late_err = None
    if late is not None:
        w = WAKE_PERIODS / F0
        errs = [abs(g - final) for te, g in gains if te - w >= t_edge + late]
        if not errs:
            raise MeasError(f"no window starts {late:.3g} s after the edge at {t_edge:.6g} s")
        late_err = max(errs)
    return settle, final, late_err, tau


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


def mode_figures(text, rfout_path, vdd, tc, run):
    """The mode change's figures as (name, value): see the module's docstring."""
    gain_end, _ = stored_figures(text, rfout_path, vdd, tc, run)   # CODE = TC at the window and the end, DONE low
    fig = read_figures(text, [f"b{k}_{w}" for k in range(3) for w in ("min", "max")])
    moved = 0
    for k in range(3):
        lo, hi = fig[f"b{k}_min"], fig[f"b{k}_max"]
        bit = tc >> k & 1
        if (bit and lo < 0.9 * vdd) or (not bit and hi > 0.1 * vdd):
            moved = 1
    t, (v,) = read_wrdata(rfout_path, 1, cplx=False, increasing="nondecreasing")
    up, g_lp, _, tau_up = settling(t, v, T_LP_UP + T_LP_EDGE, T_LP_DOWN, run.tone_dbm, tail=T_TAIL)
    down, g_nm, _, tau_dn = settling(t, v, T_LP_DOWN + T_LP_EDGE, T_LP_END, run.tone_dbm, tail=T_TAIL)
    return [("mode_up_us", up * 1e6), ("mode_down_us", down * 1e6), ("mode_settle_us", max(up, down) * 1e6),
            ("mode_lp_gain_db", g_lp), ("mode_normal_gain_db", g_nm),
            ("mode_up_tau_us", tau_up * 1e6 if tau_up else 0.0), ("mode_down_tau_us", tau_dn * 1e6 if tau_dn else 0.0),
            ("mode_code_moved", moved)]


def mode_change(env, root, vdd, tc, opts=None):
    """The mode-change transient at this corner (TC = tc): mode_figures."""
    opts = Options() if opts is None else opts
    run = replace(mode_run(tc, vdd), tone_dbm=opts.tone_dbm)
    log = run_template("tran_mode", os.path.join(root, "benches/trim/tran.sp"), env, root, run=run)
    return mode_figures(log, os.path.join(env["SIGNOFF_DIR"], "tran_mode_rfout.dat"), vdd, tc, run)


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
                    r"TSTOP|T_END|RFOUT_DAT|WAVE_DAT|T_WAVE0|RIPPLE_ALTER|MODE_ALTER|MODE_MEAS)\b")


def fill(template, root, run=SEARCH, rfout="rfout.dat", src=None, wave="wave.dat"):
    """The template with its tokens filled for run (ac.sp uses ROOT alone); RFOUT is written to rfout, and a
    search run's waveforms to wave. src, if given, stands for ROOT in the decks' includes (a snapshot of the
    hand-SPICE files); the cosim library is always root's. A line that holds RIPPLE_ALTER alone becomes the
    ripple's alter line, or is dropped when the run has no ripple (the deck is then the bench's of old)."""
    if run.ripple is None:
        template = "\n".join(x for x in template.split("\n") if x.strip() != "RIPPLE_ALTER")
    if not run.mode:
        template = "\n".join(x for x in template.split("\n") if x.strip() not in ("MODE_ALTER", "MODE_MEAS"))
    vals = {"RIPPLE_ALTER": run.ripple.alter_line(run.t_rst) if run.ripple else "* (no ripple)",
            "ROOT": src or root, "RFOUT_DAT": rfout, "WAVE_DAT": wave,
            "T_WAVE0": f"{max(0.0, run.t_rst - WAVE_PRE):.6g}", "COSIM_LINES": COSIM_LINES.replace("ROOT", root),
            "SEARCH_MEAS": SEARCH_MEAS if run.search else "* (no search in this run)",
            "EN_WAVE": run.en, "RST_WAVE": run.rst, "ENCAL_WAVE": run.encal,
            "T_RST": f"{run.t_rst:.6g}", "T_OFF_E": f"{run.t_off + T_EDGE:.6g}", "T_OFF": f"{run.t_off:.6g}",
            "TSTOP": f"{run.tstop():.6g}", "T_END": f"{run.t_end():.6g}", "TONE_AMP": run.tone,
            "MODE_ALTER": MODE_ALTER.replace("VDD_NUM", f"{run.lp_high:.6g}") if run.mode else "* (no mode change)",
            "MODE_MEAS": MODE_MEAS if run.mode else "* (no mode change)"}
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
    # 5. the low-power mode at the normal mode's codes
    s21_lp = ac_s21(env, root, name="ac_lp", lp=True)
    lp_search, lp_stored = at_code(s21_lp, code), at_code(s21_lp, code_nom)
    lp_w, lp_loss_w = worse(lp_search, lp_stored)
    figs += [("lp_s21_search_db", lp_search[0]), ("lp_loss_search_db", lp_search[1]),
             ("lp_s21_stored_db", lp_stored[0]), ("lp_loss_stored_db", lp_stored[1]),
             ("lp_s21_db", lp_w), ("lp_s21_loss_db", lp_loss_w)]
    return (figs, s21) if with_ac else figs


def en_step(env, root, vdd, s21_all=None, opts=Options(), tc=4):
    """The EN-step bench: the figures, in print order, as (name, value). s21_all: the corner's S21 at the eight
    codes when the trim bench has just run .ac at the same corner (else .ac runs here). opts: the tone's level
    and the ripple. tc: TC, the stored code, CODE during the hold."""
    run = opts.search(en_step_run(tc))
    log = run_template("tran_en", os.path.join(root, "benches/trim/tran.sp"), env, root, run=run)
    rfout = os.path.join(env["SIGNOFF_DIR"], "tran_en_rfout.dat")
    code, done_us, gain, resid = tran_figures(log, rfout, vdd, run)
    if s21_all is None:
        s21_all = ac_s21(env, root)
    s21, loss = at_code(s21_all, code)
    t, (v,) = read_wrdata(rfout, 1, cplx=False, increasing="nondecreasing")
    wake, final, late, _ = settling(t, v, T_EN + 0.2e-9, run.t_rst - 0.2e-9, run.tone_dbm, late=T_WAKE_LATE)
    return [("code", code), ("done_us", done_us), ("tone_gain_db", gain), ("rfout_resid_dbc", resid),
            ("s21_db", s21), ("s21_loss_db", loss), ("wake_us", wake * 1e6), ("wake_final_db", final),
            ("wake_5us_err_db", late)]


def beside(env, root, tasks):
    """Run tasks, [(name, fn)] with fn(env) giving figures, at once, each in a folder NAME/ of its own in the run
    folder with the run's snapshot of the hand-SPICE files copied in (one ngspice each: at tt the EN step, the
    run with no tone and the mode change would take 21 minutes one after another). The figures in the tasks'
    order; a task that fails fails the whole, with the first failure in that order, after all have ended."""
    if not tasks:
        return []
    d = env["SIGNOFF_DIR"]
    snap = snapshot(d, root)
    envs = []
    for name, _ in tasks:
        sub = os.path.join(d, name)
        os.makedirs(sub, exist_ok=True)
        shutil.copytree(snap, os.path.join(sub, "src"), dirs_exist_ok=True)
        envs.append(dict(env, SIGNOFF_DIR=sub))
    with ThreadPoolExecutor(max_workers=len(tasks)) as ex:
        futures = [ex.submit(fn, e) for (_, fn), e in zip(tasks, envs)]
    figs = []
    for f in futures:
        figs += f.result()
    return figs


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    env = os.environ
    try:
        en_at = None
        notone_at = []
        mode_at = []
        kv = dict(zip(argv[0::2], argv[1::2])) if len(argv) % 2 == 0 else None
        if argv in ([], ["--en-step"]):
            pass
        elif kv and set(kv) <= {"--en-step-at", "--no-tone-at", "--mode-change-at"} and len(kv) * 2 == len(argv):
            for k, v in kv.items():
                cs = [c for c in v.split(",") if c]
                if not cs:
                    raise MeasError(f"{k} needs at least one corner")
                if k == "--en-step-at":
                    en_at = cs
                elif k == "--mode-change-at":
                    mode_at = cs
                else:
                    notone_at = cs
            en_at = en_at or []
        else:
            raise MeasError("usage: python3 -m funl_meas.trim_bench [--en-step | [--en-step-at C1,C2] "
                            f"[--no-tone-at C1,C2] [--mode-change-at C1,C2]] (got {' '.join(argv)})")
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
            code_nom = dict(figs)["code_nominal"]
            tasks = []
            if env["SIGNOFF_CORNER"] in en_at:
                tasks.append(("en", lambda e: [("en_" + n, v) for n, v in
                                               en_step(e, root, vdd, s21_all, opts, tc=code_nom)]))
            if env["SIGNOFF_CORNER"] in notone_at:
                tasks.append(("notone", lambda e: notone(e, root, vdd)))
            if env["SIGNOFF_CORNER"] in mode_at:
                tasks.append(("mode", lambda e: mode_change(e, root, vdd, code_nom, opts)))
            figs += beside(env, root, tasks)
    except (MeasError, OSError, ValueError) as e:
        print(f"trim_bench: {e}", file=sys.stderr)
        return 1
    for name, val in figs:
        print(f"{name} = {val}" if isinstance(val, int) else f"{name} = {val:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
