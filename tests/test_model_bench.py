"""Tests of funl_meas.model_bench: known answers, both orders of every worst, garbled or missing inputs."""
import math
import os

import numpy as np
import pytest

from funl_meas import model_bench as mb
from funl_meas.ngdata import MeasError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def test_spice_number_suffixes():
    assert mb.spice_number("1.75n") == pytest.approx(1.75e-9)
    assert mb.spice_number("10k") == pytest.approx(1e4)
    assert mb.spice_number("2meg") == pytest.approx(2e6)
    assert mb.spice_number("2m") == pytest.approx(2e-3)
    assert mb.spice_number("3.5e-3") == pytest.approx(3.5e-3)
    for bad in ("abc", "1.2.3", "", "5x"):
        with pytest.raises(MeasError):
            mb.spice_number(bad)


def test_spice_value_expression():
    assert mb.spice_value("{w0*1n/30}", {"w0": 7.7133e9}) == pytest.approx(7.7133e9 * 1e-9 / 30)
    assert mb.spice_value("{1n/nbond}", {"nbond": 4}) == pytest.approx(0.25e-9)
    with pytest.raises(MeasError):
        mb.spice_value("{w0*kx}", {"w0": 1.0})
    with pytest.raises(MeasError):
        mb.spice_value("{__import__}", {})


def test_element_and_params():
    text = ".param w0 = 7.7133e9\n.param n = 3\nlld VDD d_l 1.75n\nrld d_l D 1.12 tc1=3.5e-3\n"
    assert mb.element(text, "lld") == "1.75n"
    assert mb.element(text, "rld") == "1.12 tc1=3.5e-3"
    assert mb.params_of(text) == {"w0": 7.7133e9, "n": 3.0}
    with pytest.raises(MeasError):
        mb.element(text, "lls")                     # missing
    with pytest.raises(MeasError):
        mb.element(text + "lld a b 2n\n", "lld")    # twice


def test_board_and_deck_values_from_the_sources():
    with open(os.path.join(ROOT, "spice/funl_analog.spice")) as f:
        analog = f.read()
    with open(os.path.join(ROOT, "benches/board.spice")) as f:
        board = f.read()
    b = mb.board_values(analog, board)
    assert b["lg_h"] == pytest.approx(34e-9)
    assert b["rlg_ohm"] == pytest.approx(7.7133e9 * 34e-9 / 30)
    assert b["cdc_f"] == pytest.approx(25e-12)
    d = mb.deck_values(analog, board)
    assert d["LLD_V"] == "1.88n" and d["RB_V"].startswith("sky130_fd_pr__res_high_po")


def test_fill_words():
    assert mb.fill("r1 a b RD_V\n* RD_V stays\n", {"RD_V": "100"}) == "r1 a b 100\n* RD_V stays\n"
    with pytest.raises(MeasError):
        mb.fill("r1 a b RX_V\n", {"RD_V": "1"})


def test_degeneration_inverts_eq8():
    w = mb.W0
    gm, cgs, cgd, r_g = 0.042, 0.2e-12, 0.08e-12, 3.0
    zls = complex(0.35, w * 0.8e-9)
    a = 1j * w * cgs
    z_series = 1 / a + zls * (1 + gm / a) + r_g
    zg = 1 / (1 / z_series + 1j * w * cgd)
    got = mb.degeneration(zg, gm, cgs, cgd, r_g)
    assert got.real == pytest.approx(0.35, rel=1e-6)
    assert got.imag / w == pytest.approx(0.8e-9, rel=1e-6)
    # (8): the series branch's real part is r_g + Rls + wT Ls
    assert z_series.real - r_g - 0.35 == pytest.approx(gm / cgs * 0.8e-9, rel=1e-9)


def test_fit_transfer_known_polynomial():
    v = np.linspace(-0.3, 0.3, 201)
    i = 6.8e-3 + 0.04 * v + 0.03 * v ** 2 - 0.2 * v ** 3 + 0.1 * v ** 5
    a = mb.fit_transfer(v, i, 0.25)
    assert a[0] == pytest.approx(0.04, rel=1e-6)
    assert a[2] == pytest.approx(-0.2, rel=1e-5)        # the sign of a3 (compression) kept
    assert a[4] == pytest.approx(0.1, rel=1e-4)
    with pytest.raises(MeasError):
        mb.fit_transfer(v[v > 0], i[v > 0], 0.25)       # one side only
    with pytest.raises(MeasError):
        mb.fit_transfer(v, i, 0.0)


def test_transistor_best_both_orders():
    s = [12.0, 14.0, 16.5, 16.4, 15.0, 13.0, 12.0, 11.0]
    assert mb.transistor_best(s) == (2, 16.5)
    r = list(reversed(s))
    assert mb.transistor_best(r) == (5, 16.5)
    assert mb.transistor_best([1.0] * 8) == (0, 1.0)      # the first of equals
    with pytest.raises(MeasError):
        mb.transistor_best(s[:7])


def test_s21_error_worst_in_both_orders():
    tr = [10.0] * 8
    assert mb.s21_error([10.5, 9.2] + [10.0] * 6, tr) == pytest.approx(0.8)
    assert mb.s21_error([9.2, 10.5] + [10.0] * 6, tr) == pytest.approx(0.8)
    assert mb.s21_error([10.0] * 7 + [11.5], tr) == pytest.approx(1.5)   # above, at the last code
    with pytest.raises(MeasError):
        mb.s21_error([10.0] * 7, tr)


def _params():
    return {k: 1.0 for k in mb.PARAM_ORDER}


def test_write_params_rejects_missing_and_nan(tmp_path):
    p = _params()
    mb.write_params(tmp_path / "ok.txt", p, "test")
    lines = (tmp_path / "ok.txt").read_text().splitlines()
    assert lines[0].startswith("#") and len(lines) == len(mb.PARAM_ORDER) + 1
    q = dict(p)
    del q["gm_s"]
    with pytest.raises(MeasError):
        mb.write_params(tmp_path / "x.txt", q, "test")
    q = dict(p, gm_s=math.nan)
    with pytest.raises(MeasError):
        mb.write_params(tmp_path / "x.txt", q, "test")


def test_block_params_rejects_nonsense():
    fig = {k: 1e-12 for k in mb.CORE_FIGS}
    fig.update(cgg_f=0.1e-12, cgs_f=0.2e-12)              # Cgg below Cgs
    with pytest.raises(MeasError):
        mb.block_params(fig)
    fig.update(cgg_f=0.3e-12, gm_s=-0.04)
    with pytest.raises(MeasError):
        mb.block_params(fig)


def test_run_model_missing_binary(tmp_path):
    with pytest.raises(MeasError):
        mb.run_model(str(tmp_path / "p.txt"), 3, binary=str(tmp_path / "no_such_binary"))


def test_main_fails_without_environment(capsys, monkeypatch):
    for k in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(k, raising=False)
    assert mb.main([]) == 1
    assert " = " not in capsys.readouterr().out


# ---- the model's runner on the committed parameters (make builds it before the tests) ----
BIN = os.path.join(ROOT, mb.MODEL_BIN)
PARAMS = os.path.join(ROOT, "model/params_tt.txt")


@pytest.mark.skipif(not os.path.isfile(BIN), reason="make builds build/model/funl_model_run first")
def test_runner_reads_params_and_prints_figures():
    out = mb.run_model(PARAMS, 3, binary=BIN)
    figs = dict(x.split(" = ") for x in out.splitlines() if " = " in x)
    assert 12.0 < float(figs["s21_model_code3_db"]) < 20.0
    assert float(figs["ip1db_dbm"]) < float(figs["iip3_dbm"])
    assert float(figs["nf_db"]) > 0.0


@pytest.mark.skipif(not os.path.isfile(BIN), reason="make builds build/model/funl_model_run first")
@pytest.mark.parametrize("edit", ["drop", "garble", "unknown", "twice", "extra"])
def test_runner_rejects_bad_params(tmp_path, edit):
    lines = open(PARAMS).read().splitlines()
    k = next(n for n, x in enumerate(lines) if x.startswith("gm_s ="))
    if edit == "drop":
        del lines[k]
    elif edit == "garble":
        lines[k] = "gm_s = 0.04x"
    elif edit == "unknown":
        lines.append("gm2_s = 0.04")
    elif edit == "twice":
        lines.append(lines[k])
    else:
        lines[k] = lines[k] + " 1"
    p = tmp_path / "p.txt"
    p.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasError):
        mb.run_model(str(p), 3, binary=BIN)
    with pytest.raises(MeasError):
        mb.run_model(str(tmp_path / "missing.txt"), 3, binary=BIN)


def test_lp_mode_from_the_environment():
    assert mb.lp_mode({}) is False and mb.lp_mode({"SIGNOFF_LP": ""}) is False
    assert mb.lp_mode({"SIGNOFF_LP": "0"}) is False and mb.lp_mode({"SIGNOFF_LP": "0.0"}) is False
    assert mb.lp_mode({"SIGNOFF_LP": "1"}) is True and mb.lp_mode({"SIGNOFF_LP": "1.0"}) is True
    for bad in ("2", "0.5", "yes", "nan"):
        with pytest.raises(MeasError, match="SIGNOFF_LP"):
            mb.lp_mode({"SIGNOFF_LP": bad})
