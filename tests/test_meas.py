"""Tests of funl_meas: known answers tight enough to catch a factor of 2 or a swapped sign, worst-picks with
unequal values in both orders, and missing or garbled inputs that must fail. Inputs are written here, into
pytest's tmp_path, or by ngspice from tests/cases/meas_ngspice/gen.sp."""
import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

from funl_meas import nf_post, sp_post
from funl_meas.ngdata import MeasError, read_code, read_figures, read_wrdata
from funl_meas.noise import K_BOLTZMANN, nf_db_from_added_inoise, nf_db_from_inoise, nf_db_from_onoise
from funl_meas.sparams import (best_code, db20, index_at, loss_db, mu, read_sp, sparams_from_ports,
                               worst_in_band)
from funl_meas.tone import emf_peak_for_dbm, tone, tone_gain_db, tone_residual_rms

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
F0 = 1.2276e9
KT0 = K_BOLTZMANN * 290.0


def write_wrdata(path, x, vecs):
    """Write vectors as ngspice's wrdata does: per vector x, re, im (complex) or x, value (real)."""
    with open(path, "w") as f:
        for i, xi in enumerate(x):
            cols = []
            for v in vecs:
                cols.append(xi)
                if np.iscomplexobj(v):
                    cols += [v[i].real, v[i].imag]
                else:
                    cols.append(v[i])
            f.write("".join(f" {c:.8e}" for c in cols) + " \n")


# ---------------------------------------------------------------- ngdata

def test_wrdata_complex_columns_in_order(tmp_path):
    p = tmp_path / "c.dat"
    x = np.array([1e9, 2e9])
    write_wrdata(p, x, [np.array([1 + 2j, 3 - 4j]), np.array([-5 + 6j, 7 + 8j])])
    xr, y = read_wrdata(p, 2, cplx=True)
    assert np.array_equal(xr, x)
    assert y[0, 0] == 1 + 2j and y[0, 1] == 3 - 4j and y[1, 0] == -5 + 6j and y[1, 1] == 7 + 8j


def test_wrdata_real(tmp_path):
    p = tmp_path / "r.dat"
    write_wrdata(p, [0.0, 1e-9, 1e-9, 2e-9], [np.array([1.0, -2.0, 3.0, 4.0])])
    x, y = read_wrdata(p, 1, cplx=False, increasing="nondecreasing")
    assert list(y[0]) == [1.0, -2.0, 3.0, 4.0] and x[3] == 2e-9


@pytest.mark.parametrize("text, why", [
    ("", "no data rows"),
    ("\n\n", "no data rows"),
    (" 1e9 1 0 1e9 2\n", "columns"),                       # 5 columns, not 6
    (" 1e9 1 0 1e9 2 0 7\n", "columns"),                   # 7 columns
    (" 1e9 1 0 1e9 nan 0\n", "nan"),
    (" 1e9 1 0 1e9 inf 0\n", "nan"),
    (" 1e9 1 0 1e9 1.0e+0x 0\n", "not a number"),
    (" 1e9 1 0 1.1e9 2 0\n", "x column"),                  # the two vectors' x differ
    (" 1e9 1 0 1e9 2 0\n\n 2e9 1 0 2e9 2 0\n", "columns"),  # a blank line inside the table
    (" 2e9 1 0 2e9 2 0\n 1e9 1 0 1e9 2 0\n", "order"),
    (" 1e9 1 0 1e9 2 0\n 1e9 1 0 1e9 2 0\n", "order"),     # a repeated frequency
])
def test_wrdata_garbled_fails(tmp_path, text, why):
    p = tmp_path / "g.dat"
    p.write_text(text)
    with pytest.raises(MeasError, match=why):
        read_wrdata(p, 2, cplx=True)


def test_wrdata_missing_and_time_backwards(tmp_path):
    with pytest.raises(MeasError, match="cannot read"):
        read_wrdata(tmp_path / "none.dat", 1, cplx=False)
    p = tmp_path / "t.dat"
    write_wrdata(p, [0.0, 2e-9, 1e-9], [np.array([0.0, 1.0, 2.0])])
    with pytest.raises(MeasError, match="order"):
        read_wrdata(p, 1, cplx=False, increasing="nondecreasing")


def test_figures_read_and_other_lines_ignored():
    text = "Circuit: x\ns21_db = 12.5\n  s21_db_x = 99\ncode=3\nnote: s21 = junk text\n"
    assert read_figures(text, ["s21_db", "code"]) == {"s21_db": 12.5, "code": 3.0}
    assert read_figures("a = -1.5e-3\n", ["a"]) == {"a": -1.5e-3}


@pytest.mark.parametrize("text, why", [
    ("s21_db = 12.5\n", "missing: code"),
    ("s21_db = 12.5\ncode = nan\n", "not a number"),
    ("s21_db = 12.5 at=1e9\ncode = 3\n", "not a number"),
    ("s21_db = failed\ncode = 3\n", "not a number"),
    ("s21_db =\ncode = 3\n", "not a number"),
    ("s21_db = 12.5\ncode = 3\ncode = 4\n", "twice"),
    ("S21_DB = 12.5\ncode = 3\n", "missing: s21_db"),
])
def test_figures_missing_or_garbled_fail(text, why):
    with pytest.raises(MeasError, match=why):
        read_figures(text, ["s21_db", "code"])


def test_code_file(tmp_path):
    p = tmp_path / "k.dat"
    for good, k in [("3\n", 3), (" 7 \n", 7), ("0", 0), ("5.000000e+00\n", 5)]:
        p.write_text(good)
        assert read_code(p) == k
    for bad in ["", "3.5\n", "8\n", "-1\n", "x\n", "3\n4\n", "nan\n"]:
        p.write_text(bad)
        with pytest.raises(MeasError):
            read_code(p)
    with pytest.raises(MeasError):
        read_code(tmp_path / "none.dat")


# ---------------------------------------------------------------- sparams

def test_sparams_from_ports_conventions():
    s11, s21, s12, s22 = sparams_from_ports(1 + 0.1j, 2.0, 0.03, 1 - 0.2)
    assert s11 == pytest.approx(0.1j) and s21 == 2.0 and s12 == 0.03 and s22 == pytest.approx(-0.2)


def test_db20():
    assert db20(0.5) == pytest.approx(-6.0206, abs=1e-4)
    assert db20(-2j) == pytest.approx(6.0206, abs=1e-4)
    with pytest.raises(MeasError):
        db20([1.0, 0.0])


@pytest.mark.parametrize("s11, s12, s21, s22, want", [
    (0.3j, 0, 3.0, -0.5, 2.0),          # unilateral: mu = 1/|S22| (1/|S11| would be 3.33)
    (-0.5, 0, 3.0, 0.3j, 1 / 0.3),      # the same with the ports' reflections exchanged
    (0.5, 0.1, 2.0, 0.5, 0.75 / 0.675),  # Delta = 0.05: (1-0.25) / (|0.5-0.025| + 0.2)
    (0.5, 0.2, 5.0, 0.5, 0.4),           # Delta = -0.75: 0.75 / (0.875 + 1), potentially unstable
])
def test_mu_known(s11, s12, s21, s22, want):
    assert mu(s11, s12, s21, s22) == pytest.approx(want, rel=1e-12)


def test_index_at():
    f = 1.1876e9 + 1e6 * np.arange(81)
    assert index_at(f, F0) == 40
    with pytest.raises(MeasError, match="no point"):
        index_at(f + 2e3, F0)
    with pytest.raises(MeasError):
        index_at([], F0)


def test_worst_in_band_edges_and_orders():
    f = np.array([1.2086, 1.2096, 1.2106, 1.2306, 1.2496, 1.2506, 1.2516]) * 1e9
    lo, hi = 1.21e9, 1.25e9
    # the band's low edge lies 0.4 of the way from 1.2096 to 1.2106 GHz: -5 + 0.4 * (-15 + 5) = -9
    assert worst_in_band(f, [0, -5, -15, -20, -20, -20, 0], lo, hi) == pytest.approx(-9.0)
    # unequal worsts in both orders: the larger wins wherever it is
    assert worst_in_band(f, [0, -30, -12, -20, -14, -30, 0], lo, hi) == pytest.approx(-12.0, abs=1e-9)
    assert worst_in_band(f, [0, -30, -14, -20, -12, -30, 0], lo, hi) == pytest.approx(-12.0, abs=1e-9)
    with pytest.raises(MeasError, match="cover"):
        worst_in_band(f[2:], [-1] * 5, lo, hi)
    with pytest.raises(MeasError, match="cover"):
        worst_in_band(f[:5], [-1] * 5, lo, hi)


def test_best_code_and_loss_both_orders():
    a = [10.0, 11.0, 14.0, 13.0, 12.0, 9.0, 8.0, 7.5]
    b = [10.0, 11.0, 13.0, 12.0, 14.0, 9.0, 8.0, 7.5]   # the two highest exchanged
    assert best_code(a) == 2 and best_code(b) == 4
    assert loss_db(a, 4) == pytest.approx(2.0) and loss_db(b, 2) == pytest.approx(1.0)
    assert loss_db(a, 2) == 0.0 and loss_db(b, 4) == 0.0
    assert best_code([5.0, 6.0, 6.0, 1, 1, 1, 1, 1]) == 1   # a tie goes to the lowest code
    for bad in ([1.0] * 7, [1.0] * 7 + [float("nan")]):
        with pytest.raises(MeasError):
            best_code(bad)
    for chosen in (-1, 8, 2.0, True):
        with pytest.raises(MeasError):
            loss_db(a, chosen)


# ---------------------------------------------------------------- sp_post

F_BAND = 1.1876e9 + 1e6 * np.arange(81)
F_WIDE = 1e8 * 60.0 ** (np.arange(89) / 88)


F_MID = 0.9e9 + 5e6 * np.arange(141)


def zin_of(k, f, order=1):
    """A known antenna-port impedance per code: R'S = 30 + k ohm (37 - k in the other order), a series
    resonance at f0 (1 + 0.004 (k - 3)) with a reactance linear in f (so the interpolated crossing is exact)."""
    r = 30.0 + k if order == 1 else 37.0 - k
    fr = F0 * (1 + 0.004 * (k - 3))
    return r + 1j * 550.0 * (f - fr) / F0


def write_sp_case(folder, s11_spikes=(), s22_spikes=(), codes=range(8), shift=0.0, zin_order=0):
    """Eight codes of a unilateral two-port: S11 0.1 (or, with zin_order 1 or 2, S11 of zin_of's impedance in
    the band and mid files), S22 0.2 (mu = 1/|S22| = 5), S21 rising with f, so that the wrong point at f0 gives a
    wrong S21. Spikes: (code, f, value) set |S11| in the band file or |S22| in the wide file at the point nearest
    f. The mid file always has zin_of's resonance (order 1 unless zin_order is 2)."""
    for k in codes:
        for name, f in (("band", F_BAND + shift), ("wide", F_WIDE), ("mid", F_MID)):
            s11 = np.full(f.size, 0.1 + 0j)
            if name == "mid" or (name == "band" and zin_order):
                z = zin_of(k, f, 2 if zin_order == 2 else 1)
                s11 = (z - 50) / (z + 50)
            s22 = np.full(f.size, 0.2 + 0j)
            for code, fs, v in (s11_spikes if name == "band" else s22_spikes):
                if code == k:
                    (s11 if name == "band" else s22)[np.argmin(abs(f - fs))] = v
            s21 = s21_of(k) * (1 + (f - F0) / 1e8) * np.exp(-1j * f / 1e9)
            s12 = np.zeros(f.size, complex)
            write_wrdata(os.path.join(folder, f"sp_{name}_{k}.dat"), f, [1 + s11, s21, s12, 1 + s22])


def s21_of(k):
    return 10 ** ((10 + 0.7 * k) / 20)


def run_post(module, folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    rc = module.main()
    out = capsys.readouterr()
    return rc, out.out, out.err


def test_sp_post_known_figures_both_orders(tmp_path, monkeypatch, capsys):
    names = ["s11_max_db", "mu_min", "mu_min_ghz", "mu_min_code"] + [f"s21_code{k}_db" for k in range(8)]
    out_of_band = [(0, 1.2000e9, 0.9), (0, 1.2600e9, 0.9)]
    for s11_spikes, s22_spikes, where in [
        ([(2, 1.2496e9, 0.5j), (6, 1.2106e9, -0.3)], [(1, 3e9, 0.8), (6, 0.2e9, -0.6j)], (1, 3e9)),
        ([(2, 1.2496e9, 0.3j), (6, 1.2106e9, -0.5)], [(1, 3e9, 0.6), (6, 0.2e9, -0.8j)], (6, 0.2e9)),
    ]:
        write_sp_case(tmp_path, s11_spikes + out_of_band, s22_spikes)
        rc, out, err = run_post(sp_post, tmp_path, monkeypatch, capsys)
        assert rc == 0, err
        got = read_figures(out, names)
        assert got["s11_max_db"] == pytest.approx(20 * math.log10(0.5), abs=1e-4)
        assert got["mu_min"] == pytest.approx(1 / 0.8, abs=1e-4)
        code, f_at = where
        assert got["mu_min_code"] == code
        assert got["mu_min_ghz"] == pytest.approx(F_WIDE[np.argmin(abs(F_WIDE - f_at))] / 1e9, rel=1e-5)
        for k in range(8):
            assert got[f"s21_code{k}_db"] == pytest.approx(10 + 0.7 * k, abs=1e-4)


@pytest.mark.parametrize("spoil, why", [
    ("missing", "sp_band_7.dat"),
    ("nan", "nan"),
    ("off_f0", "no point within"),
    ("short_wide", "does not cover"),
    ("short_band", "does not cover"),
    ("missing_mid", "sp_mid_2.dat"),
    ("no_resonance", "no rising zero crossing"),
])
def test_sp_post_fails_without_printing(tmp_path, monkeypatch, capsys, spoil, why):
    if spoil == "off_f0":
        write_sp_case(tmp_path, shift=5e3)
    else:
        write_sp_case(tmp_path, codes=range(7) if spoil == "missing" else range(8))
    if spoil == "nan":
        p = tmp_path / "sp_wide_3.dat"
        lines = p.read_text().splitlines(True)
        tok = lines[2].split()
        tok[4] = "nan"                  # S21's real part at the third point
        lines[2] = " " + "  ".join(tok) + "\n"
        p.write_text("".join(lines))
    if spoil == "short_wide":
        p = tmp_path / "sp_wide_4.dat"
        p.write_text("".join(p.read_text().splitlines(True)[:-5]))
    if spoil == "short_band":
        p = tmp_path / "sp_band_5.dat"
        p.write_text("".join(p.read_text().splitlines(True)[:60]))
    if spoil == "missing_mid":
        os.remove(tmp_path / "sp_mid_2.dat")
    if spoil == "no_resonance":                 # code 4's input a plain capacitance in the mid sweep
        z = 40 + 1 / (2j * np.pi * F_MID * 0.3e-12)
        write_wrdata(tmp_path / "sp_mid_4.dat", F_MID, [1 + (z - 50) / (z + 50), np.full(F_MID.size, 1 + 0j),
                                                        np.zeros(F_MID.size, complex), np.full(F_MID.size, 1.2 + 0j)])
    rc, out, err = run_post(sp_post, tmp_path, monkeypatch, capsys)
    assert rc == 1 and out == "" and why in err


@pytest.mark.parametrize("order", [1, 2])
def test_sp_post_input_match_figures_both_orders(tmp_path, monkeypatch, capsys, order):
    # S21 rises with the code, so the best code is 7; R'S = 30 + k (or 37 - k), resonance 0.4% a code from
    # f0 at code 3: at code 7 +1.6%, least -1.2% (code 0)
    write_sp_case(tmp_path, zin_order=order)
    rc, out, err = run_post(sp_post, tmp_path, monkeypatch, capsys)
    assert rc == 0, err
    names = ["rs_prime_ohm", "rs_prime_min_ohm", "rs_prime_max_ohm", "rs_prime_code", "f_in_offset_pct",
             "f_in_offset_min_pct", "f_in_offset_max_pct"]
    got = read_figures(out, names)
    assert got["rs_prime_code"] == 7
    assert got["rs_prime_ohm"] == pytest.approx(37.0 if order == 1 else 30.0, abs=1e-6)
    assert got["rs_prime_min_ohm"] == pytest.approx(30.0, abs=1e-6)
    assert got["rs_prime_max_ohm"] == pytest.approx(37.0, abs=1e-6)
    assert got["f_in_offset_pct"] == pytest.approx(1.6, abs=1e-6)
    assert got["f_in_offset_min_pct"] == pytest.approx(-1.2, abs=1e-6)
    assert got["f_in_offset_max_pct"] == pytest.approx(1.6, abs=1e-6)


def test_resonance_picks_the_rising_crossing_nearest_f0():
    f = np.linspace(1.0e9, 1.5e9, 501)
    # rising crossings at 1.1 and 1.25 GHz, a falling one at 1.2 GHz
    x = np.where(f < 1.15e9, f - 1.1e9, np.where(f < 1.2e9, 1.2e9 - f, f - 1.25e9))
    assert sp_post.resonance(f, 40 + 1j * x) == pytest.approx(1.25e9, rel=1e-9)
    assert sp_post.resonance(f, 40 + 1j * x, f0=1.12e9) == pytest.approx(1.1e9, rel=1e-9)
    with pytest.raises(MeasError):
        sp_post.resonance(f, 40 - 1j * (f - 1.25e9))   # only a falling crossing


def test_port_impedance_known_values():
    assert sp_post.port_impedance(0.0) == pytest.approx(50.0)
    assert sp_post.port_impedance(-1 / 3) == pytest.approx(25.0)
    assert sp_post.port_impedance(1j) == pytest.approx(50j)
    with pytest.raises(MeasError):
        sp_post.port_impedance(1.0)


def test_sp_post_without_signoff_dir(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert sp_post.main() == 1
    assert capsys.readouterr().out == ""


def test_sp_post_as_module(tmp_path):
    write_sp_case(tmp_path)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    r = subprocess.run([sys.executable, "-m", "funl_meas.sp_post"], cwd=ROOT, env=env, capture_output=True,
                       text=True)
    assert r.returncode == 0 and read_figures(r.stdout, ["s21_code3_db"])["s21_code3_db"] == pytest.approx(12.1)
    os.remove(tmp_path / "sp_wide_0.dat")
    r = subprocess.run([sys.executable, "-m", "funl_meas.sp_post"], cwd=ROOT, env=env, capture_output=True,
                       text=True)
    assert r.returncode == 1 and r.stdout == ""


# ---------------------------------------------------------------- noise

# Divider: source Rs 50 ohm, R1 25 ohm in series, R2 100 ohm to ground, all at 290 K, no load.
# EMF-to-output gain H = 100/175 = 4/7. At the output: source 4kT0*50*(4/7)^2, R1 4kT0*25*(4/7)^2,
# R2 4kT0*100*(75/175)^2 = 4kT0*100*(3/7)^2, total 4kT0*2100/49; source part 4kT0*800/49; F = 2.625.
DIV_H = 4 / 7
DIV_ONOISE = math.sqrt(4 * KT0 * 2100 / 49)
DIV_NF_DB = 10 * math.log10(2.625)   # 4.1913 dB


def test_nf_two_ways_agree_on_divider():
    inoise = DIV_ONOISE / DIV_H
    assert nf_db_from_inoise(inoise, 50) == pytest.approx(DIV_NF_DB, abs=1e-9)
    assert nf_db_from_onoise(DIV_ONOISE, DIV_H, 50) == pytest.approx(DIV_NF_DB, abs=1e-9)
    added = math.sqrt(inoise ** 2 - 4 * KT0 * 50)
    assert nf_db_from_added_inoise(added, 50) == pytest.approx(DIV_NF_DB, abs=1e-9)
    assert nf_db_from_added_inoise(0.0) == 0.0
    # a noiseless two-port: F = 1
    assert nf_db_from_inoise(math.sqrt(4 * KT0 * 50)) == pytest.approx(0.0, abs=1e-12)


def test_nf_bad_inputs_fail():
    for bad in (0.0, -1e-9, float("nan"), float("inf")):
        with pytest.raises(MeasError):
            nf_db_from_inoise(bad)
        with pytest.raises(MeasError):
            nf_db_from_onoise(1e-9, bad)
    with pytest.raises(MeasError):
        nf_db_from_inoise(1e-9, rs=0)


# what the nf bench writes: the divider's own noise referred to the EMF, its source resistor noiseless
DIV_ADDED = math.sqrt((DIV_ONOISE / DIV_H) ** 2 - 4 * KT0 * 50)


def write_nf_case(folder, f=F0, inoise=DIV_ADDED, code="3\n", inoise4=2 * DIV_ADDED, nf4=True, every=None):
    """every: the added noise of codes 0..7 (nf_all*.dat; None: DIV_ADDED times 1 + code / 10); a None in it
    leaves that code's file out."""
    write_wrdata(os.path.join(folder, "nf.dat"), [f], [np.array([inoise]), np.array([DIV_ONOISE])])
    if nf4:
        write_wrdata(os.path.join(folder, "nf4.dat"), [f], [np.array([inoise4]), np.array([DIV_ONOISE])])
    every = [DIV_ADDED * (1 + k / 10) for k in range(8)] if every is None else every
    for k, x in enumerate(every):
        if x is not None:
            write_wrdata(os.path.join(folder, f"nf_all{k}.dat"), [f], [np.array([x]), np.array([DIV_ONOISE])])
    if code is not None:
        (folder / "nf_code.dat").write_text(code)


def test_nf_post_known(tmp_path, monkeypatch, capsys):
    write_nf_case(tmp_path)
    rc, out, err = run_post(nf_post, tmp_path, monkeypatch, capsys)
    assert rc == 0, err
    figs = read_figures(out, ["nf_db", "nf_code4_db"])
    assert figs["nf_db"] == pytest.approx(DIV_NF_DB, abs=1e-4)
    # code 4's file holds twice the added noise voltage: four times the added power
    added = 10 ** (DIV_NF_DB / 10) - 1
    assert figs["nf_code4_db"] == pytest.approx(10 * math.log10(1 + 4 * added), abs=1e-4)
    # every code: the worst is code 7's, 1.7 times the added noise voltage
    figs = read_figures(out, ["nf_max_db", "nf_max_code"])
    assert figs["nf_max_code"] == 7 and "nf_max_code = 7\n" in out
    assert figs["nf_max_db"] == pytest.approx(10 * math.log10(1 + 1.7 ** 2 * added), abs=1e-4)



def test_nf_post_worst_in_both_orders(tmp_path, monkeypatch, capsys):
    # the worst code first (falling noise over the codes): code 0 is the worst
    write_nf_case(tmp_path, every=[DIV_ADDED * (1.7 - k / 10) for k in range(8)])
    rc, out, err = run_post(nf_post, tmp_path, monkeypatch, capsys)
    assert rc == 0, err
    figs = read_figures(out, ["nf_max_db", "nf_max_code"])
    added = 10 ** (DIV_NF_DB / 10) - 1
    assert figs["nf_max_code"] == 0
    assert figs["nf_max_db"] == pytest.approx(10 * math.log10(1 + 1.7 ** 2 * added), abs=1e-4)


@pytest.mark.parametrize("case, why", [
    (dict(f=F0 + 2e3), "no point within"),
    (dict(code=None), "nf_code.dat"),
    (dict(code="8\n"), "not a code"),
    (dict(code="best\n"), "not a number"),
    (dict(inoise=-1e-9), "inoise"),
    (dict(nf4=False), "nf4.dat"),
    (dict(inoise4=-1e-9), "inoise"),
    (dict(every=[DIV_ADDED] * 7 + [None]), "nf_all7.dat"),
    (dict(every=[DIV_ADDED] * 3 + [-1e-9] + [DIV_ADDED] * 4), "inoise"),
])
def test_nf_post_fails_without_printing(tmp_path, monkeypatch, capsys, case, why):
    write_nf_case(tmp_path, **case)
    rc, out, err = run_post(nf_post, tmp_path, monkeypatch, capsys)
    assert rc == 1 and out == "" and why in err


def test_nf_post_three_columns_fail(tmp_path, monkeypatch, capsys):
    write_nf_case(tmp_path)
    (tmp_path / "nf.dat").write_text(" 1.22760000e+09  1.5e-09  1.22760000e+09\n")
    rc, out, err = run_post(nf_post, tmp_path, monkeypatch, capsys)
    assert rc == 1 and out == "" and "columns" in err


# ---------------------------------------------------------------- tone

def uneven_tone(phase, seed=1, periods=60, per_period=60):
    rng = np.random.default_rng(seed)
    h = rng.uniform(0.2, 1.8, periods * per_period) / (F0 * per_period)
    t = np.concatenate(([0.0], np.cumsum(h)))
    w = 2 * np.pi * F0
    v = 0.9 + 0.3 * np.cos(w * t + phase) + 0.1 * np.cos(2 * w * t - 1.1) + 0.05 * np.sin(3 * w * t)
    return t, v + 0.03 * np.cos(7 * w * t + 0.4)   # the 7th lies outside the fit (5 harmonics)


@pytest.mark.parametrize("phase", [0.7, -0.7, 2.5])
def test_tone_known_on_uneven_grid(phase):
    t, v = uneven_tone(phase)
    T = 1 / F0
    amp, ph, dc = tone(t, v, F0, 10.3 * T, 30.3 * T)
    assert amp == pytest.approx(0.3, rel=1e-3)
    assert ph == pytest.approx(phase, abs=1e-3)
    assert dc == pytest.approx(0.9, abs=1e-3)


@pytest.mark.parametrize("t0, t1, why", [
    (10, 30.5, "whole number"),
    (10, 30.01, "whole number"),
    (10, 10.2, "whole number"),
    (50, 70, "outside"),
    (-1, 19, "outside"),
])
def test_tone_bad_window_fails(t0, t1, why):
    t, v = uneven_tone(0.7)
    with pytest.raises(MeasError, match=why):
        tone(t, v, F0, t0 / F0, t1 / F0)


def test_tone_bad_samples_fail():
    t, v = uneven_tone(0.7)
    T = 1 / F0
    coarse = slice(None, None, 8)   # about 8 samples a period: steps up to 0.24 of a period
    with pytest.raises(MeasError, match="time step"):
        tone(t[coarse], v[coarse], F0, 10 * T, 30 * T)
    v2 = v.copy()
    v2[900] = np.nan
    with pytest.raises(MeasError, match="nan"):
        tone(t, v2, F0, 10 * T, 30 * T)
    t2 = t.copy()
    t2[[900, 901]] = t2[[901, 900]]
    with pytest.raises(MeasError, match="order"):
        tone(t2, v, F0, 10 * T, 30 * T)
    with pytest.raises(MeasError):
        tone(t, v[:-1], F0, 10 * T, 30 * T)


@pytest.mark.parametrize("amp7", [0.03, 0.06])
def test_tone_residual_known(amp7):
    # uneven_tone's 7th harmonic (0.03) lies outside the fit: its RMS is what stays, 0.03 / sqrt(2)
    t, v = uneven_tone(0.7)
    w = 2 * np.pi * F0
    v = v + (amp7 - 0.03) * np.cos(7 * w * t + 0.4)
    T = 1 / F0
    assert tone_residual_rms(t, v, F0, 10.3 * T, 30.3 * T) == pytest.approx(amp7 / math.sqrt(2), rel=2e-2)
    # a pure fitted tone leaves nothing
    assert tone_residual_rms(t, 0.2 + 0.3 * np.cos(w * t), F0, 10 * T, 30 * T) < 1e-9


def test_tone_residual_bad_inputs_fail():
    t, v = uneven_tone(0.7)
    T = 1 / F0
    with pytest.raises(MeasError, match="whole number"):
        tone_residual_rms(t, v, F0, 10 * T, 30.5 * T)
    v2 = v.copy()
    v2[900] = np.inf
    with pytest.raises(MeasError, match="nan"):
        tone_residual_rms(t, v2, F0, 10 * T, 30 * T)


def test_tone_gain_db_known():
    # -30 dBm is 1 uW; 10 mV peak on 50 ohm is (0.01^2 / 100) W = 1 uW: 0 dB
    assert tone_gain_db(0.01, 50, -30) == pytest.approx(0.0, abs=1e-9)
    assert tone_gain_db(0.1, 50, -30) == pytest.approx(20.0, abs=1e-9)
    assert tone_gain_db(0.01, 25, -30) == pytest.approx(10 * math.log10(2), abs=1e-9)
    assert tone_gain_db(0.01, 50, -20) == pytest.approx(-10.0, abs=1e-9)
    assert emf_peak_for_dbm(-30, 50) == pytest.approx(0.02, rel=1e-12)   # sqrt(8 * 50 * 1e-6)
    for bad in [(0.0, 50, -30), (-0.01, 50, -30), (float("nan"), 50, -30), (0.01, 0, -30),
                (0.01, 50, float("nan"))]:
        with pytest.raises(MeasError):
            tone_gain_db(*bad)


# ---------------------------------------------------------------- against ngspice's own output

@pytest.fixture(scope="module")
def ngspice_case(tmp_path_factory):
    d = tmp_path_factory.mktemp("meas_ngspice")
    shutil.copy(os.path.join(ROOT, "tests", "cases", "meas_ngspice", "gen.sp"), d)
    r = subprocess.run(["ngspice", "-b", "gen.sp"], cwd=d, capture_output=True, text=True, timeout=120)
    assert r.returncode == 0, r.stdout + r.stderr
    return d


def test_ngspice_sp_against_impedances(ngspice_case):
    f, s11, s21, s12, s22 = read_sp(ngspice_case / "sp_band_0.dat")
    assert f.size == 5 and f[2] == F0
    zc = 1 / (2j * np.pi * f * 1e-12)
    zp = 1 / (1 / 100 + 1 / zc)                 # R2 || C1
    zpl = 1 / (1 / zp + 1 / 50)                 # with the 50 ohm port 2 load
    zin1 = 25 + zpl
    zin2 = 1 / (1 / zp + 1 / 75)                # port 2 sees R2 || C1 || (R1 + 50)
    w11 = (zin1 - 50) / (zin1 + 50)
    w22 = (zin2 - 50) / (zin2 + 50)
    w21 = 2 * zin1 / (50 + zin1) * zpl / (25 + zpl)
    for got, want in ((s11, w11), (s21, w21), (s12, w21), (s22, w22)):
        assert np.allclose(got, want, rtol=1e-6, atol=1e-8)


def test_ngspice_nf_divider(ngspice_case, monkeypatch, capsys):
    # the same divider stands for code 4's run too
    shutil.copy(ngspice_case / "nf.dat", ngspice_case / "nf4.dat")
    for k in range(8):
        shutil.copy(ngspice_case / "nf.dat", ngspice_case / f"nf_all{k}.dat")
    rc, out, err = run_post(nf_post, ngspice_case, monkeypatch, capsys)
    assert rc == 0, err
    figs = read_figures(out, ["nf_db", "nf_code4_db"])
    assert figs["nf_db"] == pytest.approx(DIV_NF_DB, abs=1e-4)
    assert figs["nf_code4_db"] == pytest.approx(DIV_NF_DB, abs=1e-4)
    # the cross-check on the same divider with its source resistor noisy at 290 K: total over the source's share
    f, (inoise, onoise) = read_wrdata(ngspice_case / "nf_full.dat", 2, cplx=False)
    assert nf_db_from_onoise(onoise[0], DIV_H) == pytest.approx(DIV_NF_DB, abs=1e-4)
    assert nf_db_from_inoise(inoise[0]) == pytest.approx(DIV_NF_DB, abs=1e-4)


def test_ngspice_tone(ngspice_case):
    t, (v,) = read_wrdata(ngspice_case / "tran.dat", 1, cplx=False, increasing="nondecreasing")
    amp, ph, dc = tone(t, v, F0, 2 / F0, 12 / F0)
    # 0.3 sin(w t + 40 deg) = 0.3 cos(w t - 50 deg)
    assert amp == pytest.approx(0.3, rel=3e-3)
    assert ph == pytest.approx(math.radians(-50), abs=3e-3)
    assert dc == pytest.approx(0.9, abs=1e-3)


def test_read_text_known_missing_and_not_text(tmp_path):
    from funl_meas.ngdata import read_text
    p = tmp_path / "a.log"
    p.write_text("pin_dbm = -22\n")
    assert read_text(str(p)) == "pin_dbm = -22\n"
    with pytest.raises(MeasError):
        read_text(str(tmp_path / "none.log"))
    b = tmp_path / "b.log"
    b.write_bytes(b"\xff\xfe\x00")
    with pytest.raises(MeasError):
        read_text(str(b), encoding="utf-8")
    with pytest.raises(MeasError):
        read_text(str(b))
