"""Tests of the trim bench's driver (funl_meas.trim_bench): known answers, both orders, missing or garbled input."""
import math
import os

import numpy as np
import pytest

from funl_meas import decks
from funl_meas import trim_bench as tb
from funl_meas.ngdata import MeasError

VDD = 1.8


def bit_lines(code_end, code_off):
    """The bank pins' lines of a fake log: b0..b2 at the end and at ENCAL's fall (or the window's start)."""
    lines = []
    for k in range(3):
        lines.append(f"b{k}_end = {VDD if code_end >> k & 1 else 0.0}")
        lines.append(f"b{k}_off = {VDD if code_off >> k & 1 else 0.0}")
    return lines


def tran_text(code=5, t_done=2.0e-6, done_end=1.8, code_off=None):
    code_off = code if code_off is None else code_off
    lines = [f"t_done = {t_done}", f"done_end = {done_end}"] + bit_lines(code, code_off)
    return "noise\n" + "\n".join(lines) + "\nmore noise\n"


def write_rfout(path, amp, dt=20e-12, jitter=True):
    """A tone of peak amp at f0 on an uneven grid over the bench's window, with DC and a 3rd harmonic."""
    t0, t1 = tb.window()
    rng = np.random.default_rng(3)
    steps = dt * (0.5 + rng.random(int((t1 - t0 + 20e-9) / dt) + 50)) if jitter else np.full(10000, dt)
    t = (t0 - 10e-9) + np.concatenate([[0.0], np.cumsum(steps)])
    t = t[t <= t1 + 5e-9]
    w = 2 * np.pi * tb.F0
    v = 0.01 + amp * np.cos(w * t + 0.7) + 0.1 * amp * np.cos(3 * w * t)
    np.savetxt(path, np.column_stack([t, v]), fmt="%.9e")


def test_code_from_bits_known_and_order():
    assert tb.code_from_bits(VDD, 0, 0, VDD) == 1
    assert tb.code_from_bits(0, 0, VDD, VDD) == 4     # B2 is the most significant bit
    assert tb.code_from_bits(0, VDD, VDD, VDD) == 6
    assert tb.code_from_bits(0.05, 1.75, 0.1, VDD) == 2


@pytest.mark.parametrize("v", [0.9, 0.5, 1.5])
def test_code_from_bits_mid_rail_fails(v):
    with pytest.raises(MeasError):
        tb.code_from_bits(v, 0, 0, VDD)


def test_tran_figures_known(tmp_path):
    # 10 dB of tone gain: P_out = 10 uW into 50 ohm -> v_peak = sqrt(2 * 50 * 1e-5) = 31.6 mV
    amp = math.sqrt(2 * 50 * 1e-5)
    write_rfout(tmp_path / "rfout.dat", amp)
    code, done_us, gain, resid = tb.tran_figures(tran_text(code=6, t_done=2.5402e-6), tmp_path / "rfout.dat",
                                                 VDD)
    assert code == 6
    assert resid < -100                 # DC and a 3rd harmonic on an uneven grid leave nothing
    assert done_us == pytest.approx(2.5402 - 0.0402, abs=1e-9)
    assert gain == pytest.approx(10.0, abs=0.01)
    # a factor of 2 in amplitude is 6 dB
    write_rfout(tmp_path / "rfout.dat", 2 * amp)
    assert tb.tran_figures(tran_text(), tmp_path / "rfout.dat", VDD)[2] == pytest.approx(16.02, abs=0.01)


@pytest.mark.parametrize("case, why", [
    (dict(code=3, code_off=2), "freeze"),
    (dict(done_end=0.2), "DONE"),
    (dict(t_done=3.6e-6), "outside"),
    (dict(t_done=1e-9), "outside"),
])
def test_tran_figures_bad_runs_fail(tmp_path, case, why):
    write_rfout(tmp_path / "rfout.dat", 0.03)
    with pytest.raises(MeasError, match=why):
        tb.tran_figures(tran_text(**case), tmp_path / "rfout.dat", VDD)


def test_tran_figures_missing_inputs_fail(tmp_path):
    write_rfout(tmp_path / "rfout.dat", 0.03)
    text = tran_text().replace("t_done = 2e-06\n", "")
    with pytest.raises(MeasError):
        tb.tran_figures(text, tmp_path / "rfout.dat", VDD)
    with pytest.raises(MeasError):
        tb.tran_figures(tran_text().replace("b1_end = 0.0", "b1_end = failed"), tmp_path / "rfout.dat", VDD)
    with pytest.raises(MeasError):
        tb.tran_figures(tran_text(), tmp_path / "nothing.dat", VDD)
    (tmp_path / "short.dat").write_text("1e-9 0.1\n2e-9 0.2\n")
    with pytest.raises(MeasError):
        tb.tran_figures(tran_text(), tmp_path / "short.dat", VDD)


def test_window_is_whole_periods_after_encal_falls():
    t0, t1 = tb.window()
    assert t0 > tb.T_OFF
    assert (t1 - t0) * tb.F0 == pytest.approx(tb.N_PERIODS, abs=1e-9)


# ---- review S2: the residual after the tone fit ----

def tone_and_spur(amp, spur, f_spur=1.37 * tb.F0, harm=True, n=20000):
    t0, t1 = tb.window()
    t = np.linspace(t0 - 5e-9, t1 + 5e-9, n)
    w = 2 * np.pi * tb.F0
    v = 0.3 + amp * np.cos(w * t + 0.4) + spur * np.sin(2 * np.pi * f_spur * t + 1.1)
    if harm:
        v += 0.2 * amp * np.cos(2 * w * t) + 0.05 * amp * np.sin(5 * w * t)
    return t, v


def test_resid_dbc_known():
    t0, t1 = tb.window()
    # a spur 40 dB under the tone reads -40 dBc; DC and harmonics 2 and 5 leave nothing
    amp, r = tb.resid_dbc(*tone_and_spur(0.03, 0.0003), t0, t1)
    assert amp == pytest.approx(0.03, rel=1e-3)
    assert r == pytest.approx(-40.0, abs=0.2)
    # twice the spur: 6 dB more; twice the tone: 6 dB less
    assert tb.resid_dbc(*tone_and_spur(0.03, 0.0006), t0, t1)[1] == pytest.approx(-33.98, abs=0.2)
    assert tb.resid_dbc(*tone_and_spur(0.06, 0.0003), t0, t1)[1] == pytest.approx(-46.02, abs=0.2)
    # a clean tone with its harmonics: far below any row
    assert tb.resid_dbc(*tone_and_spur(0.03, 0.0), t0, t1)[1] < -100


def test_resid_dbc_no_tone_or_bad_window_fails():
    t0, t1 = tb.window()
    t, v = tone_and_spur(0.03, 0.0003)
    with pytest.raises(MeasError):
        tb.resid_dbc(t, np.zeros_like(t), t0, t1)          # no tone, no residual
    with pytest.raises(MeasError):
        tb.resid_dbc(t, v, t0, t0 + 99.5 / tb.F0)          # not whole periods
    with pytest.raises(MeasError):
        tb.resid_dbc(t, v, t0 + 1e-6, t1 + 1e-6)           # outside the samples
    v[100] = np.nan
    with pytest.raises(MeasError):
        tb.resid_dbc(t, v, t0, t1)


def test_tran_figures_residual(tmp_path):
    t, v = tone_and_spur(0.03, 0.0003)
    np.savetxt(tmp_path / "rfout.dat", np.column_stack([t, v]), fmt="%.12e")
    assert tb.tran_figures(tran_text(), tmp_path / "rfout.dat", VDD)[3] == pytest.approx(-40.0, abs=0.2)


# ---- second review, case 3: the nominal header, the stored-code run, the worse of two ----

HEADER = """* ss_hot
.param MC_MM_SWITCH=0
.include /kit/corners/ss.spice
.include /kit/rescap/res_high__cap_high.spice
.option seed=1
.temp 105
.param vdd=1.62
"""


def test_nominal_header_known():
    h, t, v, same = tb.nominal_header(HEADER)
    assert (t, v, same) == (105.0, 1.62, False)
    lines = h.splitlines()
    assert lines[-2:] == [".temp 27", ".param vdd=1.8"]
    assert lines[:-2] == HEADER.splitlines()[:-2]       # process, res/cap and seed kept
    tt = HEADER.replace(".temp 105", ".temp 27").replace("vdd=1.62", "vdd=1.8")
    assert tb.nominal_header(tt + "\n\n")[1:] == (27.0, 1.8, True)
    # 1.8 V but hot, or 27 C at 1.62 V: not the same
    assert tb.nominal_header(HEADER.replace("vdd=1.62", "vdd=1.8"))[3] is False
    assert tb.nominal_header(HEADER.replace(".temp 105", ".temp 27"))[3] is False
    # a corner's own parameters after the two lines (the crossings' coil_k) stay, and the two lines still move
    h2, t2, v2, _ = tb.nominal_header(HEADER + ".param coil_k=0.82\n")
    assert (t2, v2) == (105.0, 1.62) and h2.splitlines()[-3:] == [".temp 27", ".param vdd=1.8", ".param coil_k=0.82"]


@pytest.mark.parametrize("bad", [
    HEADER.replace(".temp 105\n", ""),                                    # no .temp
    HEADER.replace(".param vdd=1.62\n", ""),                              # no vdd
    HEADER.replace("vdd=1.62", "vdd=high"),                               # garbled
    HEADER.replace(".temp 105", ".temp 105 extra"),
    HEADER.replace("* ss_hot", ".temp 27"),                               # set twice
    "",
])
def test_nominal_header_garbled_fails(bad):
    with pytest.raises(MeasError):
        tb.nominal_header(bad)


def stored_text(code=5, code_end=None, done_end=0.0, done_max=0.01):
    code_end = code if code_end is None else code_end
    lines = [f"done_end = {done_end}", f"done_max = {done_max}"] + bit_lines(code_end, code)
    return "x\n" + "\n".join(lines) + "\n"


def write_stored_rfout(path, amp, tc=5):
    t0, t1 = tb.stored_run(tc).window()
    t = np.linspace(t0 - 20e-9, t1 + 5e-9, 8000)
    v = amp * np.cos(2 * np.pi * tb.F0 * t)
    np.savetxt(path, np.column_stack([t, v]), fmt="%.12e")


def test_stored_figures_known(tmp_path):
    amp = math.sqrt(2 * 50 * 1e-5)                      # 10 dB
    write_stored_rfout(tmp_path / "rfout.dat", amp)
    gain, resid = tb.stored_figures(stored_text(5), tmp_path / "rfout.dat", VDD, 5)
    assert gain == pytest.approx(10.0, abs=0.01)
    assert resid < -100
    write_stored_rfout(tmp_path / "rfout.dat", amp / 2)
    assert tb.stored_figures(stored_text(5), tmp_path / "rfout.dat", VDD, 5)[0] == pytest.approx(3.98, abs=0.01)


@pytest.mark.parametrize("text, why", [
    (stored_text(code=4), "not TC"),                    # CODE is not the stored code
    (stored_text(code=5, code_end=1), "at the end"),    # CODE moved
    (stored_text(done_max=1.8), "DONE"),                # a search ran
    (stored_text(done_end=1.8), "DONE"),
    (stored_text().replace("done_max = 0.01\n", ""), "missing"),
    (stored_text().replace("b2_off = 1.8", "b2_off = 0.9"), "neither rail"),
])
def test_stored_figures_bad_fails(tmp_path, text, why):
    write_stored_rfout(tmp_path / "rfout.dat", 0.03)
    with pytest.raises(MeasError, match=why):
        tb.stored_figures(text, tmp_path / "rfout.dat", VDD, 5)


def test_stored_run_code_checked():
    for bad in (-1, 8, 2.0, True, "3"):
        with pytest.raises(MeasError):
            tb.stored_run(bad)
    r = tb.stored_run(6)
    assert (r.tc, r.search, r.encal) == (6, False, "0")
    t0, t1 = r.window()
    assert t0 >= r.t_rst + 200e-9 and (t1 - t0) * tb.F0 == pytest.approx(tb.N_PERIODS, abs=1e-9)


def test_worse_both_orders():
    a, b = (14.0, 0.2), (13.1, 0.9)
    assert tb.worse(a, b) == (13.1, 0.9)
    assert tb.worse(b, a) == (13.1, 0.9)
    # each figure on its own: lower S21 from one, higher loss from the other
    assert tb.worse((14.0, 0.9), (13.1, 0.2)) == (13.1, 0.9)
    assert tb.worse((13.1, 0.2), (14.0, 0.9)) == (13.1, 0.9)


def test_fill_sets_the_codes_and_sources():
    tpl = open("benches/trim/tran.sp").read().split("\n", 1)[1]
    deck = tb.fill(tpl, "/r", tb.stored_run(5))
    live = [x for x in deck.splitlines() if not x.startswith("*")]
    assert "vtc0 tc0_s 0 {vdd}" in live and "vtc1 tc1_s 0 0" in live and "vtc2 tc2_s 0 {vdd}" in live
    assert "vencal vencal_s 0 0" in live
    assert not any("m_t_done" in x for x in live)       # no search: DONE never rises
    for run in (tb.SEARCH, tb.stored_run(3), tb.en_step_run()):
        d = tb.fill(tpl, "/r", run)
        assert not tb._TOKEN.search("\n".join(x for x in d.splitlines() if not x.startswith("*")))
        assert f"tran 20p {run.tstop():.6g} 0 25p" in d
        # the end values are read inside the run, after the tone window, never at TSTOP itself
        assert f"find v(b0) at={run.t_end():.6g}" in d and run.window()[1] < run.t_end() < run.tstop()


# ---- second review, case 2: EN stepped from low ----

def test_en_step_timing():
    r = tb.en_step_run()
    assert r.en.startswith("pwl(0 0 2e-08 0 2.02e-08")
    # RST_N released 10 RB Cdc = 10 us after EN's edge, not 1 us or 100 us
    assert r.t_rst - (tb.T_EN + 0.2e-9) == pytest.approx(10e-6, rel=1e-4)
    # the search's own timing after the release, as in the search run
    assert r.t_off - r.t_rst == pytest.approx(tb.T_OFF - tb.T_RST)


def test_en_step_tran_figures(tmp_path):
    r = tb.en_step_run()
    t0, t1 = r.window()
    t = np.linspace(t0 - 10e-9, t1 + 5e-9, 10000)
    amp = math.sqrt(2 * 50 * 1e-5)
    np.savetxt(tmp_path / "rfout.dat", np.column_stack([t, amp * np.cos(2 * np.pi * tb.F0 * t)]), fmt="%.12e")
    code, done_us, gain, _ = tb.tran_figures(tran_text(code=3, t_done=r.t_rst + 2e-6), tmp_path / "rfout.dat",
                                             VDD, r)
    assert (code, done_us, gain) == (3, pytest.approx(2.0, abs=1e-6), pytest.approx(10.0, abs=0.01))
    # DONE before the release (a search that started with EN): fails
    with pytest.raises(MeasError, match="outside"):
        tb.tran_figures(tran_text(t_done=2e-6), tmp_path / "rfout.dat", VDD, r)


def test_main_usage_and_env_fail(monkeypatch, capsys):
    for k in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(k, raising=False)
    assert tb.main(["--en-step"]) == 1
    assert tb.main(["--bogus"]) == 1
    assert tb.main(["--en-step-at"]) == 1
    assert tb.main(["--en-step-at", ","]) == 1
    assert tb.main(["--en-step-at", "tt", "ss_hot"]) == 1
    assert "=" not in capsys.readouterr().out            # no figure printed


def test_en_step_at_runs_where_named(monkeypatch, capsys, tmp_path):
    for k in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(k, str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.62")
    s21 = [10.0 + k for k in range(8)]
    monkeypatch.setattr(tb, "trim", lambda env, root, vdd, with_ac=False, opts=None:
                        ([("code", 7), ("code_nominal", 3), ("s21_db", 17.0)], s21))
    seen = []

    def fake_en(env, root, vdd, s21_all=None, opts=None, tc=4):
        seen.append((s21_all, tc))
        return [("code", 6), ("s21_loss_db", 1.0)]
    monkeypatch.setattr(tb, "en_step", fake_en)
    # no corner in the environment: fails, printing nothing
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    assert tb.main(["--en-step-at", "tt,ss_hot"]) == 1
    assert "=" not in capsys.readouterr().out
    # a corner not named: the trim bench's figures alone
    monkeypatch.setenv("SIGNOFF_CORNER", "ff_cold")
    assert tb.main(["--en-step-at", "tt,ss_hot"]) == 0
    assert capsys.readouterr().out.split("\n")[:-1] == ["code = 7", "code_nominal = 3", "s21_db = 17"]
    assert seen == []
    # a corner named: both, the EN step's prefixed, on the trim bench's .ac
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_hot")
    assert tb.main(["--en-step-at", "tt,ss_hot"]) == 0
    assert capsys.readouterr().out.split("\n")[:-1] == ["code = 7", "code_nominal = 3", "s21_db = 17",
                                                         "en_code = 6", "en_s21_loss_db = 1"]
    assert seen == [(s21, 3)]        # the EN step holds the stored code on TC


# ---- review S7: the search with no tone ----

def notone_text(code_off=5, code_end=5, done_end=0.0, done_max=0.01):
    lines = [f"done_end = {done_end}", f"done_max = {done_max}"] + bit_lines(code_end, code_off)
    return "noise\n" + "\n".join(lines) + "\n"


def test_notone_run_and_fill():
    r = tb.notone_run()
    assert r.tone == "0" and r.tc == 5 and not r.search
    assert r.rst == tb.SEARCH.rst and r.encal == tb.SEARCH.encal       # ENCAL high: the search does start
    tpl = open("benches/trim/tran.sp").read().split("\n", 1)[1]
    live = [x for x in tb.fill(tpl, "/r", r).splitlines() if not x.startswith("*")]
    assert "vs1 s1 0 dc 0 sin(0 0 1.2276e9)" in live
    assert "vtc0 tc0_s 0 {vdd}" in live and "vtc1 tc1_s 0 0" in live and "vtc2 tc2_s 0 {vdd}" in live
    live = [x for x in tb.fill(tpl, "/r", tb.SEARCH).splitlines() if not x.startswith("*")]
    assert "vs1 s1 0 dc 0 sin(0 20m 1.2276e9)" in live


def test_notone_figures_known_and_both_orders():
    assert tb.notone_figures(notone_text(), VDD, 5) == (0, 0)
    # the old logic's failure: code 0 with DONE high
    assert tb.notone_figures(notone_text(code_off=0, code_end=0, done_end=1.8, done_max=1.8), VDD, 5) == (1, 1)
    # CODE wrong at only one of the two points, either one
    assert tb.notone_figures(notone_text(code_off=4), VDD, 5) == (1, 0)
    assert tb.notone_figures(notone_text(code_end=4), VDD, 5) == (1, 0)
    # DONE high for a while and low again at the end still counts
    assert tb.notone_figures(notone_text(done_max=1.7), VDD, 5) == (0, 1)
    assert tb.notone_figures(notone_text(done_max=0.5), VDD, 5) == (0, 0)


def test_notone_figures_bad_fail():
    with pytest.raises(MeasError):
        tb.notone_figures("done_end = 0\n", VDD, 5)
    with pytest.raises(MeasError):
        tb.notone_figures(notone_text().replace("b1_end = 0.0", "b1_end = 0.9"), VDD, 5)


def fake_bench(monkeypatch, tmp_path, code_nominal):
    """The bench's environment in tmp_path at 1.8 V, and a trim bench that gives code 3 and code_nominal."""
    for k in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(k, str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setattr(tb, "trim", lambda env, root, vdd, with_ac=False, opts=None:
                        ([("code", 3), ("code_nominal", code_nominal)], [0.0] * 8))


def test_no_tone_at_runs_where_named(monkeypatch, capsys, tmp_path):
    fake_bench(monkeypatch, tmp_path, 3)
    monkeypatch.setattr(tb, "en_step", lambda env, root, vdd, s21_all=None, opts=None, tc=4: [("code", 3)])
    monkeypatch.setattr(tb, "notone", lambda env, root, vdd: [("notone_code_err", 0), ("notone_done", 0)])
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    assert tb.main(["--en-step-at", "tt,ss_hot", "--no-tone-at", "tt"]) == 0
    assert capsys.readouterr().out.split("\n")[:-1] == ["code = 3", "code_nominal = 3", "en_code = 3",
                                                         "notone_code_err = 0", "notone_done = 0"]
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_hot")
    assert tb.main(["--no-tone-at", "tt", "--en-step-at", "tt,ss_hot"]) == 0
    assert capsys.readouterr().out.split("\n")[:-1] == ["code = 3", "code_nominal = 3", "en_code = 3"]
    assert tb.main(["--no-tone-at", ","]) == 1
    assert tb.main(["--no-tone-at", "tt", "--bogus", "x"]) == 1
    assert "=" not in capsys.readouterr().out


def test_fill_puts_the_snapshot_in_the_includes_and_root_in_the_cosim(tmp_path):
    tpl = "x\n.include ROOT/spice/funl_analog.spice\nCOSIM_LINES\n"
    deck = tb.fill(tpl, "/real", tb.SEARCH, src="/run/src")
    assert ".include /run/src/spice/funl_analog.spice" in deck and "/real/build/cosim" in deck


# ---- the search's waveforms for the datasheet (WAVE_DAT, T_WAVE0) ----

def test_fill_writes_the_search_waveforms_in_search_runs_only():
    tpl = open("benches/trim/tran.sp").read().split("\n", 1)[1]
    for run in (tb.SEARCH, tb.en_step_run()):
        d = tb.fill(tpl, "/r", run, rfout="tran_en_rfout.dat", wave="tran_en_wave.dat")
        live = "\n".join(x for x in d.splitlines() if not x.startswith("*"))
        assert not tb._TOKEN.search(live)
        names = " ".join(f"wg_{n}" for n, _ in tb.WAVE_NODES)
        assert f"wrdata tran_en_wave.dat {names}" in live
        # a 1 ns grid from 40 ns before RST_N's release (not before 0) to ENCAL's fall
        t0 = max(0.0, run.t_rst - 40e-9)
        assert f"compose wtime start={t0:.6g} stop={run.t_off + tb.T_EDGE:.6g} step=1n" in live
        # the transient's plot is current again before the figures' measures
        assert live.index("setplot $tp") < live.index("meas tran m_b0_end")
        for n in ("xdut.deti", "xdut.smp", "sample", "swap", "strobe", "cmp", "b0", "b1", "b2", "done"):
            assert f"= v({n})" in live and f"v({n})" in live.split(".control")[0]     # saved, and written
    assert tb.fill(tpl, "/r", tb.SEARCH).count("compose wtime start=2e-10 ") == 1
    for run in (tb.stored_run(3), tb.notone_run()):
        live = "\n".join(x for x in tb.fill(tpl, "/r", run).splitlines() if not x.startswith("*"))
        assert "wave" not in live and not tb._TOKEN.search(live)


def test_run_template_names_the_wave_file_after_the_run(monkeypatch, tmp_path):
    root = tmp_path / "root"
    for rel in decks.SNAPSHOT:
        (root / rel).parent.mkdir(parents=True, exist_ok=True)
        (root / rel).write_text("* x\n")
    env = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "c.spice"}

    class Done:
        returncode, stdout, stderr = 0, "ok\n", ""
    monkeypatch.setattr(decks.subprocess, "run", lambda *a, **k: Done())
    tb.run_template("tran_en", "benches/trim/tran.sp", env, str(root), run=tb.en_step_run())
    deck = (tmp_path / "tran_en.sp").read_text()
    assert "wrdata tran_en_wave.dat " in deck and "wrdata tran_en_rfout.dat v(p2)" in deck


# ---- the bench's options: the tone's level and a ripple on VDD (the records of the search's tolerance) ----

def live_lines(text):
    return [x for x in text.split("\n") if not x.lstrip().startswith("*")]


def template():
    return open("benches/trim/tran.sp").read().split("\n", 1)[1]


def test_tone_emf_known():
    assert tb.tone_emf(-30.0) == "20m"                  # the bench's text of old, to the character
    assert tb.tone_emf(None) == "0"
    # 20 mV at -30 dBm; 2 dB down is 10^(-0.1) in voltage, 2 dB up 10^(0.1)
    assert float(tb.tone_emf(-32.0)) == pytest.approx(0.02 * 10 ** -0.1, rel=1e-8)
    assert float(tb.tone_emf(-28.0)) == pytest.approx(0.02 * 10 ** 0.1, rel=1e-8)
    for bad in (float("nan"), float("inf"), "-32"):
        with pytest.raises(MeasError):
            tb.tone_emf(bad)


def test_options_from_env_known_and_garbled():
    assert tb.options_from_env({}) == tb.Options(-30.0, None)
    assert tb.options_from_env({"SIGNOFF_TONE_DBM": "", "SIGNOFF_RIPPLE_MV": " "}) == tb.Options()
    o = tb.options_from_env({"SIGNOFF_TONE_DBM": "-32.0", "SIGNOFF_RIPPLE_MV": "20", "SIGNOFF_RIPPLE_HZ": "1e6",
                             "SIGNOFF_RIPPLE_DEG": "270"})
    assert o.tone_dbm == -32.0 and o.ripple == tb.Ripple(0.02, 1e6, 270.0)
    assert tb.options_from_env({"SIGNOFF_RIPPLE_MV": "20", "SIGNOFF_RIPPLE_HZ": "3e5"}).ripple.phase_deg == 0.0
    assert tb.options_from_env({"SIGNOFF_RIPPLE_MV": "0", "SIGNOFF_RIPPLE_HZ": "3e5"}).ripple is None
    for bad in ({"SIGNOFF_TONE_DBM": "-3x"}, {"SIGNOFF_TONE_DBM": "nan"}, {"SIGNOFF_RIPPLE_MV": "20"},
                {"SIGNOFF_RIPPLE_HZ": "1e6"}, {"SIGNOFF_RIPPLE_DEG": "90"},
                {"SIGNOFF_RIPPLE_MV": "-20", "SIGNOFF_RIPPLE_HZ": "1e6"},
                {"SIGNOFF_RIPPLE_MV": "20", "SIGNOFF_RIPPLE_HZ": "0"},
                {"SIGNOFF_RIPPLE_MV": "20", "SIGNOFF_RIPPLE_HZ": "inf"}):
        with pytest.raises(MeasError):
            tb.options_from_env(bad)


def test_deck_without_options_has_no_ripple_line():
    for run in (tb.SEARCH, tb.stored_run(3), tb.notone_run(), tb.en_step_run()):
        live = live_lines(tb.fill(template(), "/r", run))
        assert not [x for x in live if "RIPPLE_ALTER" in x or "alter" in x or "vkick" in x]
        k = live.index("set num_threads=1")
        assert live[k + 1].startswith("tran 20p ")           # nothing between: the deck of old
    assert "vs1 s1 0 dc 0 sin(0 20m 1.2276e9)" in live_lines(tb.fill(template(), "/r", tb.SEARCH))
    # the options at their defaults change nothing
    assert tb.fill(template(), "/r", tb.Options().search(tb.SEARCH)) == tb.fill(template(), "/r", tb.SEARCH)


@pytest.mark.parametrize("f, deg", [(1e6, 0.0), (3e5, 90.0), (1e6, 270.0), (4.9e6, 180.0)])
def test_deck_with_ripple(f, deg):
    run = tb.Options(-28.0, tb.Ripple(0.02, f, deg)).search(tb.SEARCH)
    live = live_lines(tb.fill(template(), "/r", run))
    k = live.index("set num_threads=1")
    alter = live[k + 1]
    assert live[k + 2].startswith("tran 20p ")
    m = alter.split()
    assert m[:4] == ["alter", "@vkick[sin]", "=", "["] and m[-1] == "]"
    vo, va, freq, td, theta, ph0 = (float(x) for x in m[4:10])
    assert (vo, va, td, theta) == (0.0, 0.02, 0.0, 0.0) and freq == pytest.approx(f, rel=1e-6)
    # the sine's phase at RST_N's release is the one asked for
    assert math.cos(math.radians(ph0 + 360 * f * tb.T_RST - deg)) == pytest.approx(1.0, abs=1e-9)
    assert f"vs1 s1 0 dc 0 sin(0 {tb.tone_emf(-28.0)} 1.2276e9)" in live


def test_tran_figures_refer_the_gain_to_the_tone(tmp_path):
    amp = math.sqrt(2 * 50 * 1e-5)                          # 10 uW out
    write_rfout(tmp_path / "rfout.dat", amp)
    run = tb.Options(-32.0).search(tb.SEARCH)
    gain = tb.tran_figures(tran_text(), tmp_path / "rfout.dat", VDD, run)[2]
    assert gain == pytest.approx(12.0, abs=0.01)             # 10 uW out of 0.631 uW in


def test_trim_puts_the_options_in_the_searches_only(monkeypatch, tmp_path):
    hdr = tmp_path / "h.spice"
    hdr.write_text(".temp 105\n.param vdd=1.62\n")
    env = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(hdr), "SIGNOFF_TEMP": "105"}
    runs = {}

    def fake_run(name, path, env, root, run=tb.SEARCH, header=None):
        runs[name] = run
        return name
    monkeypatch.setattr(tb, "run_template", fake_run)
    monkeypatch.setattr(tb, "tran_figures", lambda log, path, vdd, run=tb.SEARCH:
                        (2 if log == "tran" else 3, 1.0, 15.0, -60.0))
    monkeypatch.setattr(tb, "stored_figures", lambda log, path, vdd, tc, run=None: (14.0, -61.0))
    acs = []

    def fake_ac(env, root, name="ac", lp=False):
        acs.append((name, lp))
        return [10.0, 12.0, 14.0, 14.5, 13.0, 11.0, 9.0, 8.0] if not lp else [9.0, 10.0, 12.0, 11.0, 12.5, 8, 7, 6]
    monkeypatch.setattr(tb, "ac_s21", fake_ac)
    rip = tb.Ripple(0.02, 1e6, 90.0)
    figs = dict(tb.trim(env, ".", 1.62, opts=tb.Options(-32.0, rip)))
    assert runs["tran"].ripple == rip and runs["tran_nominal"].ripple == rip
    assert runs["tran"].tone_dbm == runs["tran_nominal"].tone_dbm == runs["tran_stored"].tone_dbm == -32.0
    assert runs["tran_stored"].ripple is None and runs["tran_stored"].tc == 3
    assert (figs["code"], figs["code_nominal"]) == (2, 3)
    assert figs["loss_search_db"] == pytest.approx(0.5) and figs["loss_stored_db"] == 0.0
    # the low-power mode's .ac, at the normal mode's codes (search 2, stored 3), against its own best (code 4)
    assert acs == [("ac", False), ("ac_lp", True)]
    assert (figs["lp_s21_search_db"], figs["lp_s21_stored_db"], figs["lp_s21_db"]) == (12.0, 11.0, 11.0)
    assert figs["lp_loss_search_db"] == pytest.approx(0.5) and figs["lp_s21_loss_db"] == pytest.approx(1.5)
    # with no option, the runs of old
    runs.clear()
    tb.trim(env, ".", 1.62)
    assert runs["tran"] == tb.SEARCH and runs["tran_nominal"] == tb.SEARCH
    assert runs["tran_stored"] == tb.stored_run(3)


def test_main_reads_the_options(monkeypatch, capsys, tmp_path):
    for k in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(k, str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.62")
    seen = []
    monkeypatch.setattr(tb, "trim", lambda env, root, vdd, with_ac=False, opts=None: seen.append(opts) or
                        [("code", 3)])
    monkeypatch.setenv("SIGNOFF_TONE_DBM", "-28.0")
    monkeypatch.setenv("SIGNOFF_RIPPLE_MV", "20.0")
    monkeypatch.setenv("SIGNOFF_RIPPLE_HZ", "300000.0")
    assert tb.main([]) == 0
    assert seen == [tb.Options(-28.0, tb.Ripple(0.02, 3e5, 0.0))]
    monkeypatch.delenv("SIGNOFF_RIPPLE_HZ")
    assert tb.main([]) == 1                                   # a ripple with no frequency: fails, no figure
    assert capsys.readouterr().out == "code = 3\n"


# ---- the plan's "Power-down and low-power modes": the wake-up and the mode change ----

def write_envelope(path, t0, t1, env_of_t, dt=20e-12):
    """A tone at f0 whose peak is env_of_t(t), sampled every dt from t0 to t1."""
    t = np.arange(t0, t1, dt)
    np.savetxt(path, np.column_stack([t, env_of_t(t) * np.cos(2 * np.pi * tb.F0 * t)]), fmt="%.12e")
    return t


def test_settling_known(tmp_path):
    # the gain rises as 1 - exp(-t / 1 us) in amplitude from an edge at 0.1 us; the final value is 1 V peak
    tau, te = 1e-6, 0.1e-6
    env = lambda t: np.where(t < te, 0.01, 1.0 - 0.99 * np.exp(-(t - te) / tau))
    write_envelope(tmp_path / "r.dat", 0.0, 8e-6, env)
    t, (v,) = tb.read_wrdata(str(tmp_path / "r.dat"), 1, cplx=False)
    settle, final, late, tail_tau = tb.settling(t, v, te, 8e-6 - 1e-9, -30.0, late=5e-6)
    assert tail_tau is None
    # within 0.5 dB (amplitude 0.944) once 0.99 exp(-x / tau) < 0.0559: x = 2.87 us, to a window's length
    assert settle == pytest.approx(tau * math.log(0.99 / (1 - 10 ** (-0.5 / 20))), abs=2 * 20 / tb.F0)
    assert final == pytest.approx(tb.tone_gain_db(1.0 - 0.99 * math.exp(-7.85), 50.0, -30.0), abs=0.01)
    # the first window that starts 5 us after the edge (x = 5 us) is the farthest of the late ones
    assert late == pytest.approx(20 * math.log10((1 - 0.99 * math.exp(-7.85)) / (1 - 0.99 * math.exp(-5.0))),
                                 abs=0.002)
    # settled from the start: 0
    write_envelope(tmp_path / "c.dat", 0.0, 1e-6, lambda t: np.full_like(t, 0.5))
    t, (v,) = tb.read_wrdata(str(tmp_path / "c.dat"), 1, cplx=False)
    assert tb.settling(t, v, 0.1e-6, 0.9e-6, -30.0)[0] == 0.0


def test_settling_too_short_fails(tmp_path):
    write_envelope(tmp_path / "c.dat", 0.0, 0.3e-6, lambda t: np.full_like(t, 0.5))
    t, (v,) = tb.read_wrdata(str(tmp_path / "c.dat"), 1, cplx=False)
    with pytest.raises(MeasError, match="before the edge"):
        tb.settling(t, v, 0.25e-6, 0.29e-6, -30.0)
    with pytest.raises(MeasError, match="no window starts"):
        tb.settling(t, v, 0.0, 0.29e-6, -30.0, late=5e-6)


def test_en_step_holds_the_stored_code():
    assert tb.en_step_run(6).tc == 6 and tb.en_step_run().tc == 4
    with pytest.raises(MeasError):
        tb.en_step_run(8)


def test_mode_run_and_fill():
    r = tb.mode_run(5, 1.8)
    assert r.mode and r.tc == 5 and not r.search and r.encal == "0"
    t0, t1 = r.window()
    assert t1 == pytest.approx(tb.T_LP_END - 2e-9) and t1 - t0 == pytest.approx(tb.N_PERIODS / tb.F0)
    live = live_lines(tb.fill(template(), "/r", r))
    k = live.index("set num_threads=1")
    assert live[k + 1] == ("alter @vlp[pwl] = [ 0 0 3e-07 0 3.01e-07 1.8 3.3e-06 1.8 3.301e-06 0 ]")
    assert live[k + 2].startswith("tran 20p ")
    assert "meas tran m_b2_max max v(b2) from=6.02e-08 to=" + f"{r.t_end():.6g}" in live
    assert not tb._TOKEN.search("\n".join(live))
    # no other run has the mode's lines
    for run in (tb.SEARCH, tb.stored_run(5), tb.notone_run(), tb.en_step_run()):
        d = "\n".join(live_lines(tb.fill(template(), "/r", run)))
        assert "vlp" not in d and "m_b0_min" not in d
    with pytest.raises(MeasError):
        tb.mode_run(5, None)


def mode_text(tc=5, moved_bit=None):
    lines = ["done_end = 0.0", "done_max = 0.01"] + bit_lines(tc, tc)
    for k in range(3):
        hi = VDD if tc >> k & 1 else 0.0
        lo = hi
        if moved_bit == k:
            lo, hi = 0.0, VDD
        lines += [f"b{k}_min = {lo}", f"b{k}_max = {hi}"]
    return "x\n" + "\n".join(lines) + "\n"


def test_mode_figures_known(tmp_path):
    r = tb.mode_run(5, VDD)
    tau = 0.3e-6
    def env(t):
        up = 0.5 + 0.5 * np.exp(-(t - tb.T_LP_UP) / tau)     # LP's gain 6 dB down, settling from the edge
        down = 1.0 - 0.5 * np.exp(-(t - tb.T_LP_DOWN) / tau)
        return np.where(t < tb.T_LP_UP, 1.0, np.where(t < tb.T_LP_DOWN, up, down))
    write_envelope(tmp_path / "m.dat", 0.0, r.tstop(), env)
    figs = dict(tb.mode_figures(mode_text(), str(tmp_path / "m.dat"), VDD, 5, r))
    # 0.5 dB of 0.5 V: 0.5 exp(-x / tau) < 0.5 (10^(0.5/20) - 1) -> x = tau ln(1 / 0.0593)
    assert figs["mode_up_us"] == pytest.approx(tau * math.log(1 / (10 ** (0.5 / 20) - 1)) * 1e6, abs=0.04)
    assert figs["mode_down_us"] == pytest.approx(tau * math.log(0.5 / (1 - 10 ** (-0.5 / 20))) * 1e6, abs=0.04)
    assert figs["mode_settle_us"] == max(figs["mode_up_us"], figs["mode_down_us"])
    assert figs["mode_normal_gain_db"] - figs["mode_lp_gain_db"] == pytest.approx(6.02, abs=0.01)
    assert figs["mode_code_moved"] == 0
    assert figs["mode_up_tau_us"] == pytest.approx(0.3, rel=0.05) and figs["mode_down_tau_us"] == pytest.approx(0.3, rel=0.05)
    # a bank pin that left its rail: moved
    assert dict(tb.mode_figures(mode_text(moved_bit=1), str(tmp_path / "m.dat"), VDD, 5, r))["mode_code_moved"] == 1
    # CODE not TC at the window: fails
    with pytest.raises(MeasError):
        tb.mode_figures(mode_text(tc=4), str(tmp_path / "m.dat"), VDD, 5, r)
    # a bank pin's least or largest value missing from the log: fails
    with pytest.raises(MeasError, match="missing"):
        tb.mode_figures(mode_text().replace("b2_min", "b2_lo"), str(tmp_path / "m.dat"), VDD, 5, r)
    # no RFOUT file: fails
    with pytest.raises((MeasError, OSError)):
        tb.mode_figures(mode_text(), str(tmp_path / "none.dat"), VDD, 5, r)
    # a run that ends before the mode's final window: fails
    write_envelope(tmp_path / "short.dat", 0.0, 2.0e-6, env)
    with pytest.raises(MeasError):
        tb.mode_figures(mode_text(), str(tmp_path / "short.dat"), VDD, 5, r)


def test_mode_change_at_runs_where_named(monkeypatch, capsys, tmp_path):
    fake_bench(monkeypatch, tmp_path, 2)
    seen = []
    monkeypatch.setattr(tb, "mode_change", lambda env, root, vdd, tc, opts=None:
                        seen.append(tc) or [("mode_settle_us", 1.5)])
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    assert tb.main(["--mode-change-at", "tt"]) == 0
    assert capsys.readouterr().out.split("\n")[:-1] == ["code = 3", "code_nominal = 2", "mode_settle_us = 1.5"]
    assert seen == [2]
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_hot")
    assert tb.main(["--mode-change-at", "tt"]) == 0
    assert capsys.readouterr().out.split("\n")[:-1] == ["code = 3", "code_nominal = 2"]


def test_tail_final_known_flat_and_bad():
    # a gain 1.5 dB above its end value, settling with tau = 1.2 us; the fit over the last 1.5 us of 3 us
    te = [k * 16.3e-9 for k in range(1, 185)]
    g = [15.74 + 1.5 * math.exp(-t / 1.2e-6) for t in te]
    g_inf, tau = tb.tail_final(list(zip(te, g)), te[-1] - 1.5e-6)
    assert g_inf == pytest.approx(15.74, abs=0.002) and tau == pytest.approx(1.2e-6, rel=0.02)
    # flat within 0.01 dB: the mean, no tau
    assert tb.tail_final([(t, 17.0 + 0.001 * (t > 1e-6)) for t in te], 1.0e-6) == (pytest.approx(17.0, abs=0.002), None)
    # a ramp is no exponential tail: tau runs to the grid's end
    with pytest.raises(MeasError, match="grid's end|RMS"):
        tb.tail_final([(t, 15.0 + 0.1 * t / 1e-6) for t in te], 1.0e-6)
    # a step inside the tail: not one exponential
    with pytest.raises(MeasError):
        tb.tail_final([(t, 15.0 + 0.5 * (t > 2.2e-6)) for t in te], 1.0e-6)
    with pytest.raises(MeasError, match="too few"):
        tb.tail_final(list(zip(te, g))[:5], 0.0)


def test_beside_runs_in_folders_of_their_own_in_order(tmp_path):
    env = {"SIGNOFF_DIR": str(tmp_path)}
    seen = {}

    def task(name, figs):
        def fn(e):
            seen[name] = e["SIGNOFF_DIR"]
            assert os.path.exists(os.path.join(e["SIGNOFF_DIR"], "src", "spice", "funl_analog.spice"))
            return figs
        return fn
    out = tb.beside(env, ".", [("en", task("en", [("en_code", 3)])), ("mode", task("mode", [("mode_settle_us", 1.5)]))])
    assert out == [("en_code", 3), ("mode_settle_us", 1.5)]
    assert seen == {"en": str(tmp_path / "en"), "mode": str(tmp_path / "mode")}
    assert tb.beside(env, ".", []) == []

    def bad(e):
        raise MeasError("no tone")
    with pytest.raises(MeasError, match="no tone"):
        tb.beside(env, ".", [("en", task("en", [])), ("mode", bad)])
