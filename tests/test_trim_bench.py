"""Tests of the trim bench's driver (funl_meas.trim_bench): known answers, both orders, missing or garbled input."""
import math

import numpy as np
import pytest

from funl_meas import trim_bench as tb
from funl_meas.ngdata import MeasError

VDD = 1.8


def tran_text(code=5, t_done=2.0e-6, done_end=1.8, code_off=None):
    code_off = code if code_off is None else code_off
    lines = [f"t_done = {t_done}", f"done_end = {done_end}"]
    for k in range(3):
        lines.append(f"b{k}_end = {VDD if code >> k & 1 else 0.0}")
        lines.append(f"b{k}_off = {VDD if code_off >> k & 1 else 0.0}")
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
    code, done_us, gain = tb.tran_figures(tran_text(code=6, t_done=2.5402e-6), tmp_path / "rfout.dat", VDD)
    assert code == 6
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


def ac_text(values):
    return "\n".join(f"s21_code{k}_db = {v}" for k, v in enumerate(values)) + "\n"


def test_ac_figures_known_both_orders():
    up = [8.0, 10.0, 12.0, 14.5, 14.0, 12.0, 10.0, 8.0]
    assert tb.ac_figures(ac_text(up), 3) == (14.5, 0.0)
    s21, loss = tb.ac_figures(ac_text(up), 4)
    assert (s21, loss) == (14.0, pytest.approx(0.5))
    down = up[::-1]                      # the best now at code 4
    s21, loss = tb.ac_figures(ac_text(down), 3)
    assert (s21, loss) == (14.0, pytest.approx(0.5))
    assert tb.ac_figures(ac_text(down), 4) == (14.5, 0.0)


def test_ac_figures_missing_or_garbled_fail():
    vals = [1, 2, 3, 4, 5, 6, 7, 8]
    with pytest.raises(MeasError):
        tb.ac_figures(ac_text(vals[:7]), 0)
    with pytest.raises(MeasError):
        tb.ac_figures(ac_text(vals).replace("s21_code5_db = 6", "s21_code5_db = nan"), 0)


def test_window_is_whole_periods_after_encal_falls():
    t0, t1 = tb.window()
    assert t0 > tb.T_OFF
    assert (t1 - t0) * tb.F0 == pytest.approx(tb.N_PERIODS, abs=1e-9)
