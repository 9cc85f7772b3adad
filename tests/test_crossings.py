"""Tests of the crossings scripts (benches/crossings/gen.py and run.py): the coil scaling and the reading of
signoff sim's printed lines, with known answers, both orders where a choice is made, and garbled input."""
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "crossings"))
import gen  # noqa: E402
import run  # noqa: E402

TOP = """* top
lls   S s_l 0.26n
rls   s_l VSSI 0.16 tc1=3.5e-3 tc2=-7.5e-7
lld   VDD d_l 1.75n
rld   d_l D 1.12 tc1=3.5e-3 tc2=-7.5e-7
rg    RFIN G 8.2
"""


def test_scale_coils_known():
    out = gen.scale_coils(TOP)
    assert "rls s_l VSSI {0.16*coil_k} tc1=3.5e-3 tc2=-7.5e-7" in out
    assert "rld d_l D {1.12*coil_k} tc1=3.5e-3 tc2=-7.5e-7" in out
    assert "rg    RFIN G 8.2" in out                        # every other line as it was


@pytest.mark.parametrize("bad", [
    TOP.replace("rls   s_l VSSI 0.16 tc1=3.5e-3 tc2=-7.5e-7\n", ""),             # one missing
    TOP + "rls   x y 0.2\n",                                                       # one twice
    TOP.replace("1.12 tc1", "{rl} tc1"),                                           # a value it cannot read
])
def test_scale_coils_garbled_fails(bad):
    with pytest.raises(gen.GenError):
        gen.scale_coils(bad)


LOG = """signoff 1.6c: build/crossings/crossings.toml
sp x_ss_hot_coil: s11_max_db=-16.96, mu_min=1.0051, s21_code0_db=13.3, s21_code1_db=13.6
sp tt: s11_max_db=-18.3
row s11, met on the schematic: -16.9611 dB (at most -8) at x_ss_hot_coil
row stability, met on the schematic: 1.00511 (at least 1) at x_ss_hot_coil
row s11, met on the schematic: -18.3 dB (at most -8) at tt
"""


def test_parse_takes_its_bench_and_corner_only(tmp_path):
    p = tmp_path / "sp.log"
    p.write_text(LOG)
    figs, rows, said = run.parse(p, "sp", "x_ss_hot_coil")
    assert figs == [("s11_max_db", "-16.96"), ("mu_min", "1.0051"), ("s21_code0_db", "13.3"),
                    ("s21_code1_db", "13.6")]
    assert rows == [("s11", "met on the schematic", "-16.9611 dB (at most -8)"),
                    ("stability", "met on the schematic", "1.00511 (at least 1)")]
    assert said == []
    assert run.parse(p, "sp", "tt")[0] == [("s11_max_db", "-18.3")]


def test_parse_keeps_what_signoff_said_of_a_failed_run(tmp_path):
    p = tmp_path / "sp.log"
    p.write_text("sp x_ff_cold_coil: no figures, ngspice exited 1\n")
    figs, rows, said = run.parse(p, "sp", "x_ff_cold_coil")
    assert figs == [] and rows == [] and said == ["no figures, ngspice exited 1"]


def test_amp_from_sp_known_both_orders():
    up = [(f"s21_code{k}_db", str(10.0 + k)) for k in range(8)]           # best at code 7: 17 dB
    assert run.amp_from_sp(up) == pytest.approx(10e-3 * 10 ** (17 / 20))
    down = [(k, str(17.0 - i)) for i, (k, _) in enumerate(up)]           # best at code 0
    assert run.amp_from_sp(down) == pytest.approx(10e-3 * 10 ** (17 / 20))


def test_amp_from_sp_short_fails():
    with pytest.raises(ValueError):
        run.amp_from_sp([(f"s21_code{k}_db", "10") for k in range(7)])


def test_benches_left_unpointed_are_never_run():
    # gen.py copies the logic, flow and model benches as they stand (not pointed at the coil copy); run.py must
    # not run them
    names = gen.run_benches()
    assert "sp" in names and "trim" in names
    assert not set(gen.NOT_RUN) & names
