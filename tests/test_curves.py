"""Tests of doc/plots/curves.py's readers (no drawing, no matplotlib): known small files, and missing or garbled
ones, which must fail."""
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "doc", "plots"))
import curves  # noqa: E402
from funl_meas.ngdata import MeasError  # noqa: E402


def write_sp(path, f, s11, s21):
    """An sp file as the sp bench writes it: v1f v2f v1r v2r, each as f re im (EMF 2 V: v1f = 1 + S11, v2f = S21)."""
    cols = []
    for v in (1 + s11, s21, np.full(len(f), 0.01 + 0j), np.full(len(f), 1.1 + 0j)):
        v = np.broadcast_to(np.asarray(v, dtype=complex), f.shape)
        cols += [f, v.real, v.imag]
    np.savetxt(path, np.column_stack(cols), fmt="%.10e")


def sp_corner(folder, gain=lambda k: 2.0 * (k + 1), s11_mid=0.5, s11_band=0.1):
    """The sp files of one corner: S21 = gain(k) at every code, S11 = s11_mid (mid sweep), s11_band (band)."""
    folder.mkdir(parents=True, exist_ok=True)
    fm = np.linspace(0.9e9, 1.6e9, 141)
    fb = np.linspace(1.21e9, 1.25e9, 26)
    for k in range(8):
        write_sp(folder / f"sp_mid_{k}.dat", fm, s11_mid + 0 * fm, gain(k) + 0 * fm)
        write_sp(folder / f"sp_band_{k}.dat", fb, s11_band + 0 * fb, gain(k) + 0 * fb)
    return folder


def test_read_codes_known(tmp_path):
    d = sp_corner(tmp_path / "tt")
    f, s11, s21 = curves.read_codes(d, "mid", curves.MID)
    assert f.shape == (141,) and s21.shape == (8, 141)
    db = curves.db20(s21)
    assert db[0, 0] == pytest.approx(6.0206, abs=1e-3)          # |S21| = 2
    assert db[1, 0] - db[0, 0] == pytest.approx(6.0206, abs=1e-3)  # code 1 twice code 0's gain: 6 dB more
    assert curves.db20(s11)[3, 5] == pytest.approx(-6.0206, abs=1e-3)   # S11 = v1f - 1, not v1f


def test_read_codes_missing_garbled_or_short_fail(tmp_path):
    d = sp_corner(tmp_path / "tt")
    os.remove(d / "sp_mid_7.dat")
    with pytest.raises(MeasError, match="sp_mid_7"):
        curves.read_codes(d, "mid", curves.MID)
    d = sp_corner(tmp_path / "a")
    (d / "sp_mid_3.dat").write_text((d / "sp_mid_3.dat").read_text().replace("e+09", "x+09", 1))
    with pytest.raises(MeasError):
        curves.read_codes(d, "mid", curves.MID)
    d = sp_corner(tmp_path / "b")
    write_sp(d / "sp_mid_2.dat", np.linspace(0.9e9, 1.5e9, 121), 0.5, 2.0)    # stops short of 1.6 GHz
    with pytest.raises(MeasError, match="does not cover"):
        curves.read_codes(d, "mid", curves.MID)
    d = sp_corner(tmp_path / "c")
    write_sp(d / "sp_mid_5.dat", np.linspace(0.9e9, 1.6e9, 71), 0.5, 2.0)     # another grid
    with pytest.raises(MeasError, match="differ"):
        curves.read_codes(d, "mid", curves.MID)


def test_s11_around_band_known(tmp_path):
    d = sp_corner(tmp_path / "tt", s11_mid=0.5, s11_band=0.1)
    f, s11 = curves.s11_around_band(d)
    assert np.all(np.diff(f) > 0)
    assert f[0] >= curves.S11_VIEW[0] and f[-1] <= curves.S11_VIEW[1]
    inside = (f >= 1.21e9) & (f <= 1.25e9)
    assert inside.sum() == 26                                   # the band sweep's 26 points, none of the mid's
    assert np.allclose(s11[:, inside], -20.0) and np.allclose(s11[:, ~inside], -6.0206, atol=1e-3)


VALUES = """row,where,value,unit,netlist
s21,tt,16.4787,dB,schematic
s21,ss_hot,14.6266,dB,schematic
s21,ss_cold,18.5038,dB,schematic
s21,ff_cold,18.4446,dB,schematic
nf,tt,1.71602,dB,schematic
nf,ss_hot,2.04043,dB,schematic
nf,ss_cold,1.33753,dB,schematic
nf,ff_cold,1.44422,dB,schematic
nf_typical,tt,1.71602,dB,schematic
detector_step,"tt, 3sigma of 30 samples",-0.17,1-dB steps,schematic
s11_rfin_low,tt drfin=-40f,-10.262,dB,schematic
"""


def test_read_values_known(tmp_path):
    (tmp_path / "values.csv").write_text(VALUES)
    v = curves.read_values(tmp_path / "values.csv", ["s21", "nf"])
    assert len(v) == 8
    assert v[("s21", "ss_hot")] == 14.6266 and v[("nf", "ss_cold")] == 1.33753
    assert v[("nf", "tt")] == 1.71602           # nf_typical is another row


@pytest.mark.parametrize("edit, why", [
    (lambda s: s.replace("nf,ff_cold,1.44422,dB,schematic\n", ""), "nf at ff_cold"),
    (lambda s: s.replace("s21,ss_cold,18.5038", "s21,ss_cold,nan"), "not a number"),
    (lambda s: s.replace("s21,ss_cold,18.5038", "s21,ss_cold,"), "not a number"),
    (lambda s: s + "nf,tt,1.9,dB,schematic\n", "twice"),
    (lambda s: s.replace("row,where", "name,where"), "header"),
    (lambda s: s.replace("nf,tt,1.71602,dB,schematic", "nf,tt,1.71602,dB"), "fields"),
    (lambda s: "", "header"),
])
def test_read_values_missing_or_garbled_fail(tmp_path, edit, why):
    (tmp_path / "values.csv").write_text(edit(VALUES))
    with pytest.raises(MeasError, match=why):
        curves.read_values(tmp_path / "values.csv", ["s21", "nf"])


def test_read_values_no_file_fails(tmp_path):
    with pytest.raises(MeasError, match="cannot read"):
        curves.read_values(tmp_path / "values.csv", ["s21"])


def write_wave(path, t0=0.2e-9, t1=3.5e-6, ncol=None, step=1e-9):
    t = np.arange(t0, t1, step)
    cols = [t] + [np.full(t.shape, 0.1 * (k + 1)) for k in range(len(curves.WAVE_NAMES))]
    a = np.column_stack(cols)
    if ncol is not None:
        a = a[:, :ncol]
    np.savetxt(path, a, fmt="%.10e")


def test_read_wave_known(tmp_path):
    write_wave(tmp_path / "w.dat")
    t, w = curves.read_wave(tmp_path / "w.dat", 40.2e-9, 3.401e-6)
    assert list(w) == ["deti", "smp", "sample", "swap", "strobe", "cmp", "b0", "b1", "b2", "done"]
    assert w["deti"][0] == pytest.approx(0.1) and w["done"][-1] == pytest.approx(1.0)   # columns in order
    assert t[1] - t[0] == pytest.approx(1e-9)


def test_read_wave_missing_or_garbled_fail(tmp_path):
    with pytest.raises(MeasError, match="cannot read"):
        curves.read_wave(tmp_path / "none.dat", 40e-9, 3.4e-6)
    write_wave(tmp_path / "w.dat", ncol=10)                         # a node short
    with pytest.raises(MeasError, match="columns"):
        curves.read_wave(tmp_path / "w.dat", 40e-9, 3.4e-6)
    write_wave(tmp_path / "w.dat", t1=2e-6)                         # stops before ENCAL's fall
    with pytest.raises(MeasError, match="span"):
        curves.read_wave(tmp_path / "w.dat", 40e-9, 3.4e-6)
    write_wave(tmp_path / "w.dat", step=2e-9)                       # not the 1 ns grid
    with pytest.raises(MeasError, match="grid"):
        curves.read_wave(tmp_path / "w.dat", 40e-9, 3.4e-6)
    write_wave(tmp_path / "w.dat")
    text = (tmp_path / "w.dat").read_text().split("\n")
    text[7] = text[7].replace("1.0000000000e-01", "nan", 1)
    (tmp_path / "w.dat").write_text("\n".join(text))
    with pytest.raises(MeasError, match="nan"):
        curves.read_wave(tmp_path / "w.dat", 40e-9, 3.4e-6)


def test_code_of_bit_order():
    hi, lo = 1.8, 0.0
    assert list(curves.code_of([hi, lo], [lo, lo], [lo, hi], 1.8)) == [1, 4]      # B2 is the high bit
    assert list(curves.code_of([lo, hi], [hi, hi], [hi, lo], 1.8)) == [6, 3]
    assert list(curves.code_of([0.85, 0.95], [0, 0], [0, 0], 1.8)) == [0, 1]       # at VDD/2


def test_corner_vdd():
    assert curves.corner_vdd("tt") == 1.8 and curves.corner_vdd("ss_hot") == 1.62
    assert curves.corner_vdd("ff_cold") == 1.98
    with pytest.raises(MeasError):
        curves.corner_vdd("nokit_corner")


def test_main_fails_on_a_missing_corner_and_writes_nothing(tmp_path, capsys):
    sp = tmp_path / "sp"
    for c in ("tt", "ss_hot", "ss_cold"):                        # ff_cold missing
        sp_corner(sp / "spec" / "sp" / c)
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text(VALUES)
    (tmp_path / "spec" / "trim" / "tt").mkdir(parents=True)
    write_wave(tmp_path / "spec" / "trim" / "tt" / "tran_wave.dat")
    out = tmp_path / "out"
    rc = curves.main(["--sp-run", str(sp), "--trim-run", str(tmp_path), "--values-run", str(tmp_path),
                      "--out", str(out)])
    assert rc == 1 and "ff_cold" in capsys.readouterr().err
    assert not out.exists()
