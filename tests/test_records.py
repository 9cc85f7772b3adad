"""Tests of the compression record's measurement code: funl_meas.p1db_post and funl_meas.r10_record."""
import numpy as np
import pytest

from funl_meas.ngdata import MeasError
from funl_meas.p1db_post import NAMES, figures, read_pin
from funl_meas.r10_record import (VOLT_NAMES, best_code_from_sp, check_figures, off_switch_names, p1db_from_sweep,
                                   parse_lines)

F0 = 1.2276e9


def _vectors(amp_out=1.0, vdd=1.8, bits=(0, 1, 0), d_swing=0.5, step=20e-12):
    t = np.arange(0, 182e-9, step)
    w = 2 * np.pi * F0
    v = {n: np.zeros_like(t) for n in NAMES}
    v["p2"] = amp_out * np.sin(w * t)
    v["vdd"][:] = vdd
    v["d"] = vdd + d_swing * np.sin(w * t)
    v["n1"][:] = 0.4
    v["vcas"][:] = 1.2
    v["rfin"] = 0.9 + 0.1 * np.sin(w * t)
    for k, b in enumerate(bits):
        v[f"b{k}"][:] = vdd * b
        v[f"x{k}"] = np.zeros_like(t) if b else v["d"] - 0.05 * (k + 1)
    v["m1_id"] = 6e-3 + 4e-3 * np.sin(w * t)      # ngspice's [id], in the conducting sense (A)
    return t, np.array([v[n] for n in NAMES])


def test_gain_known_answer():
    # 1 V peak into 50 ohm is 10 mW = 10 dBm; at -20 dBm in, 30 dB of gain (a factor of 2 in volts is 6 dB)
    t, y = _vectors(amp_out=1.0)
    f = figures(t, y, -20.0, 1.8)
    assert f["gain_db"] == pytest.approx(30.0, abs=0.01)
    assert f["pout_dbm"] == pytest.approx(10.0, abs=0.01)
    t, y = _vectors(amp_out=0.5)
    assert figures(t, y, -20.0, 1.8)["gain_db"] == pytest.approx(30.0 - 6.02, abs=0.01)


def test_peaks_and_signs():
    t, y = _vectors(d_swing=0.5)
    f = figures(t, y, -22.0, 1.8)
    assert f["d_max"] == pytest.approx(2.3, abs=1e-3)
    assert f["m2_vds_max"] == pytest.approx(1.9, abs=1e-3)     # D - N1, not N1 - D
    assert f["m2_vdg_max"] == pytest.approx(1.1, abs=1e-3)
    assert f["clamp_n_max"] == pytest.approx(1.0, abs=1e-3)
    assert f["clamp_p_max"] == pytest.approx(1.8 - 0.8, abs=1e-3)
    assert f["rfin_over_vdd"] == pytest.approx(1.0 - 1.8, abs=1e-3)


def test_d_swing_known_both_orders():
    # D = 1.8 + 0.4 sin(wt) + B cos(2wt): mean 1.8 over whole periods; with sin = u the excursion is
    # 0.4 u + B (1 - 2 u^2): for B = 0.2 it is -0.6 at u = -1 and at most +0.3 (u = 0.5), so the swing is 0.6 below
    # the mean (half the peak-to-peak is 0.45); for B = -0.2 it is +0.6 at u = 1 and at least -0.3
    t, y = _vectors(step=2e-12)
    w = 2 * np.pi * F0
    for b in (0.2, -0.2):
        y2 = y.copy()
        d = 1.8 + 0.4 * np.sin(w * t) + b * np.cos(2 * w * t)
        y2[NAMES.index("d")] = d
        f = figures(t, y2, -22.0, 1.8)
        assert f["d_swing_pk"] == pytest.approx(0.6, abs=1e-4)
        assert f["d_max"] == pytest.approx(2.4 if b < 0 else 2.1, abs=1e-4)
    # VSS bounced at 2 f0 is taken out (D - VSS); a plain sine of 0.5 V peak about VDD
    t, y = _vectors(d_swing=0.5, step=2e-12)
    bounce = 0.1 * np.sin(2 * w * t)
    y[NAMES.index("vss")] += bounce
    y[NAMES.index("d")] += bounce
    assert figures(t, y, -22.0, 1.8)["d_swing_pk"] == pytest.approx(0.5, abs=1e-4)


def test_d_swing_mean_on_uneven_steps():
    # the mean is time-weighted: fine steps crowded on D's upper half must not pull it up
    tf = np.arange(0, 182e-9, 2e-12)
    w = 2 * np.pi * F0
    keep = (np.sin(w * tf) > 0) | (np.arange(tf.size) % 10 == 0)
    t, y = _vectors(d_swing=0.5)
    tt = tf[keep]
    yy = np.array([np.interp(tt, t, r) for r in y])
    yy[NAMES.index("d")] = 1.8 + 0.5 * np.sin(w * tt)
    assert figures(tt, yy, -22.0, 1.8)["d_swing_pk"] == pytest.approx(0.5, abs=2e-3)


def test_m1_current_known_peak_and_trough_both_orders():
    # [id] = 6 + 4 sin mA in the conducting sense; N1 above S: into N1 is +[id]: 10 mA peak, 2 mA trough
    t, y = _vectors(step=2e-12)
    f = figures(t, y, -22.0, 1.8)
    assert f["m1_id_max"] == pytest.approx(10.0, abs=1e-3)
    assert f["m1_id_min"] == pytest.approx(2.0, abs=1e-3)
    # the other order: N1 below S, the device conducts from S to N1, the current into N1 is -[id]
    y2 = y.copy()
    y2[NAMES.index("s")][:] = 0.6
    f = figures(t, y2, -22.0, 1.8)
    assert f["m1_id_max"] == pytest.approx(-2.0, abs=1e-3)
    assert f["m1_id_min"] == pytest.approx(-10.0, abs=1e-3)


def test_m1_current_through_zero():
    # a current into N1 of 2 + 5 sin mA: where it is negative N1 sits below S and [id] (a magnitude) is 5 sin - 2
    t, y = _vectors(step=2e-12)
    w = 2 * np.pi * F0
    i = 2e-3 + 5e-3 * np.sin(w * t)
    y2 = y.copy()
    y2[NAMES.index("m1_id")] = np.abs(i)
    y2[NAMES.index("s")][:] = 0.0
    y2[NAMES.index("n1")] = 20.0 * i                # V(N1) - V(S) with the current's sign
    f = figures(t, y2, -22.0, 1.8)
    assert f["m1_id_max"] == pytest.approx(7.0, abs=1e-3)
    assert f["m1_id_min"] == pytest.approx(-3.0, abs=1e-3)


def test_m1_current_missing_or_wrong_sense_fails():
    t, y = _vectors()
    with pytest.raises(MeasError):
        figures(t, y[:NAMES.index("m1_id")], -22.0, 1.8)       # the current's column missing
    y2 = y.copy()
    y2[NAMES.index("m1_id")] = -y[NAMES.index("m1_id")]         # [id] signed by the netlist's order
    with pytest.raises(MeasError):
        figures(t, y2, -22.0, 1.8)


def test_bank_off_switches_only_and_both_orders():
    # bits 0 and 2 off (x0 = D - 0.05, x2 = D - 0.15): the worst is bit 0's; bit 1 on is left out
    t, y = _vectors(bits=(0, 1, 0))
    assert figures(t, y, -22.0, 1.8)["bank_off_vds_max"] == pytest.approx(2.25, abs=1e-3)
    t, y = _vectors(bits=(1, 1, 0))
    assert figures(t, y, -22.0, 1.8)["bank_off_vds_max"] == pytest.approx(2.15, abs=1e-3)
    t, y = _vectors(bits=(1, 1, 1))
    assert figures(t, y, -22.0, 1.8)["bank_off_vds_max"] == 0.0


def test_bank_each_off_switch_known_and_both_orders():
    # x_k = D - 0.05 (k + 1) about D = 1.8 + 0.5 sin: peaks 2.25 / 2.15, lows 1.25 / 1.15; VSS bounced by 0.1 V
    # at 2 f0, which the figures must take out (X - VSS, not X)
    t, y = _vectors(bits=(0, 1, 0))
    y2 = y.copy()
    bounce = 0.1 * np.sin(2 * 2 * np.pi * F0 * t)
    for n in ("vss", "x0", "x2"):
        y2[NAMES.index(n)] += bounce
    f = figures(t, y2, -22.0, 1.8)
    assert f["bank_x0_vds_max"] == pytest.approx(2.25, abs=1e-3)
    assert f["bank_x0_vdb_min"] == pytest.approx(1.25, abs=1e-3)
    assert f["bank_x2_vds_max"] == pytest.approx(2.15, abs=1e-3)
    assert f["bank_x2_vdb_min"] == pytest.approx(1.15, abs=1e-3)
    assert "bank_x1_vds_max" not in f and "bank_x1_vdb_min" not in f      # bit 1 on
    assert f["bank_off_vds_max"] == pytest.approx(2.25, abs=1e-3)
    # the other order: x2 above x0
    y3 = y2.copy()
    y3[NAMES.index("x0")], y3[NAMES.index("x2")] = y2[NAMES.index("x2")].copy(), y2[NAMES.index("x0")].copy()
    f = figures(t, y3, -22.0, 1.8)
    assert f["bank_x2_vds_max"] == pytest.approx(2.25, abs=1e-3)
    assert f["bank_x0_vds_max"] == pytest.approx(2.15, abs=1e-3)
    assert f["bank_off_vds_max"] == pytest.approx(2.25, abs=1e-3)


def test_off_switch_names():
    assert off_switch_names(6) == ["bank_x0_vds_max", "bank_x0_vdb_min"]
    assert off_switch_names(1) == ["bank_x1_vds_max", "bank_x1_vdb_min", "bank_x2_vds_max", "bank_x2_vdb_min"]
    assert off_switch_names(7) == []
    assert len(off_switch_names(0)) == 6
    for bad in (-1, 8):
        with pytest.raises(MeasError):
            off_switch_names(bad)


def test_bad_inputs_fail():
    t, y = _vectors()
    with pytest.raises(MeasError):
        figures(t, y[:-1], -22.0, 1.8)
    with pytest.raises(MeasError):
        figures(t[:100], y[:, :100], -22.0, 1.8)    # shorter than the window
    y2 = y.copy()
    y2[NAMES.index("b0")][:] = 0.9
    with pytest.raises(MeasError):
        figures(t, y2, -22.0, 1.8)                  # a bank pin half way
    with pytest.raises(MeasError):
        read_pin("no level here\n")
    with pytest.raises(MeasError):
        read_pin("pin_dbm = abc\n")
    with pytest.raises(MeasError):
        read_pin("pin_dbm = -22\npin_dbm = -20\n")
    assert read_pin("x\npin_dbm = -22\n") == -22.0


def test_p1db_interpolation():
    levels = [-40, -30, -20, -10]
    assert p1db_from_sweep(levels, [18.0, 17.9, 17.5, 16.5]) == pytest.approx(-15.0)
    assert p1db_from_sweep(levels, [18.0, 16.9, 16.0, 15.0]) == pytest.approx(-40 + 10 * 1.0 / 1.1)
    assert p1db_from_sweep(levels, [18.0, 17.9, 17.8, 17.5]) is None
    with pytest.raises(MeasError):
        p1db_from_sweep([-20, -30], [18.0, 17.0])
    with pytest.raises(MeasError):
        p1db_from_sweep([-20], [18.0])


def test_parse_lines():
    text = ("p1db_tran ss_cold code=1.0 pin=-22.0: pin_dbm=-22, gain_db=18.261, d_max=2.3\n"
            "p1db_tran ff_cold code=6.0 pin=-22.0: gain_db=17.0\n"
            "other line\n")
    r = parse_lines(text, "p1db_tran", "ss_cold")
    assert list(r) == [-22.0] and r[-22.0]["gain_db"] == pytest.approx(18.261)
    with pytest.raises(MeasError):
        parse_lines("p1db_tran ss_cold pin=-22.0: gain_db=abc\n", "p1db_tran", "ss_cold")
    with pytest.raises(MeasError):
        parse_lines("p1db_tran ss_cold code=1.0: gain_db=1\n", "p1db_tran", "ss_cold")


def _level_figures(names, skip=()):
    return {n: 1.0 for n in ["gain_db"] + names if n not in skip}


def test_record_columns_and_missing_figures_fail():
    names = list(VOLT_NAMES) + off_switch_names(6)
    # D's swing and M1's current beside d_max
    i = names.index("d_max")
    assert names[i + 1:i + 4] == ["d_swing_pk", "m1_id_max", "m1_id_min"]
    levels = [-40, -22]
    res = {-40.0: _level_figures(names), -22.0: _level_figures(names)}
    gains, cols = check_figures(res, levels, 6)
    assert gains == [1.0, 1.0] and cols == names
    for gone in ("d_swing_pk", "m1_id_max", "m1_id_min", "gain_db", "bank_x0_vds_max"):
        bad = {-40.0: _level_figures(names), -22.0: _level_figures(names, skip=(gone,))}
        with pytest.raises(MeasError, match=gone):
            check_figures(bad, levels, 6)
    with pytest.raises(MeasError):
        check_figures({-40.0: _level_figures(names)}, levels, 6)     # a level with no line


SP_LINES = ("sp ss_cold: s11_max_db=-15.328, s21_code1_db=19.122, rs_prime_ohm=39.126, rs_prime_code=1, "
            "f_in_offset_pct=-0.20942\n"
            "sp ss_cold drfin=-40f: s11_max_db=-9.79, rs_prime_code=2\n"
            "sp ff_cold: s11_max_db=-14.197, rs_prime_code=6\n"
            "row rs_prime, missed on the schematic: 42.9 ohm\n")


def test_best_code_from_sp_known_and_variants_ignored():
    assert best_code_from_sp(SP_LINES, "ss_cold") == 1
    assert best_code_from_sp(SP_LINES, "ff_cold") == 6


@pytest.mark.parametrize("text", [
    "",                                                            # no sp line
    "sp ss_cold: s11_max_db=-15.3\n",                              # no code printed
    "sp ss_cold: rs_prime_code=1\nsp ss_cold: rs_prime_code=2\n",  # two lines
    "sp ss_cold: rs_prime_code=8\n",                               # not a code
    "sp ss_cold: rs_prime_code=1.5\n",
    "sp ss_cold: rs_prime_code=x\n",
])
def test_best_code_from_sp_fails(text):
    with pytest.raises(MeasError):
        best_code_from_sp(text, "ss_cold")
