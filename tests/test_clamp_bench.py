"""Tests of the clamp bench's measurement (benches/blocks/clamp.sp): the deck's own control block, run by ngspice
with stand-ins for funl_clamp and funl_decap whose currents are known.

The funl_clamp stand-in (written here) keeps the leaf's pins and an inner node gcl, as the deck probes it. Its
current from VDD to VSS is V / RL (RL 3.96 Mohm: 0.5 uA at 1.98 V), plus V x GON while 10 ns < t < TOFF (the step's
clamp on, with gcl = VDD in that window and 0 outside it), plus IBUMP while 0.5 V < V < 0.6 V (a false trigger that
only the slow power-up ramp dwells in). So the deck must print on_ns = TOFF - 10 ns, step_end_ua = 2 V / RL,
ramp_pk_ua = 0.6 V / RL + IBUMP (or 1.98 V / RL with no bump), ramp_after_ua = leak_ua = 1.98 V / RL and
strike_end_ua = vdd / RL. funl_decap is 300 pF."""
import os
import subprocess

import pytest

from funl_meas.ngdata import MeasError, read_figures

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NAMES = ["on_ns", "step_end_ua", "ramp_pk_ua", "ramp_after_ua", "leak_ua", "strike_end_ua"]
RL = 3.96e6


def stand_ins(toff, ibump, gcl=True):
    """gcl False leaves the node the deck probes out (a missing input)."""
    lines = [".subckt funl_clamp VDD VSS",
             f"bcl VDD VSS I = v(VDD, VSS) / {RL} + v(VDD, VSS) * 1m * (time > 10n && time < {toff})"
             f" + {ibump} * (v(VDD, VSS) > 0.5 && v(VDD, VSS) < 0.6)"]
    if gcl:
        lines += [f"bg gcl VSS V = v(VDD, VSS) * (time > 10n && time < {toff})", "rg gcl VSS 1meg"]
    lines += [".ends funl_clamp", ".subckt funl_decap VDD VSS", "cd VDD VSS 300p", ".ends funl_decap"]
    return "\n".join(lines) + "\n"


def run_deck(tmp_path, cells, vdd=1.8):
    with open(os.path.join(ROOT, "benches", "blocks", "clamp.sp")) as f:
        deck = f.read()
    title, rest = deck.split("\n", 1)
    (tmp_path / "run.sp").write_text(f"{title}\n.param vdd={vdd}\n{cells}{rest}")
    r = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=600)
    return r.stdout + r.stderr


@pytest.mark.parametrize("toff, ibump", [(700e-9, 50e-6), (450e-9, 0.0)])
def test_known_currents_and_on_time(tmp_path, toff, ibump):
    got = read_figures(run_deck(tmp_path, stand_ins(toff, ibump)), NAMES)
    assert got["on_ns"] == pytest.approx((toff - 10e-9) * 1e9, abs=2)
    assert got["step_end_ua"] == pytest.approx(2.0 / RL * 1e6, rel=0.01)
    want_pk = (0.6 / RL + ibump) if ibump else 1.98 / RL
    assert got["ramp_pk_ua"] == pytest.approx(want_pk * 1e6, rel=0.02)
    assert got["ramp_after_ua"] == pytest.approx(1.98 / RL * 1e6, rel=0.01)
    assert got["leak_ua"] == pytest.approx(1.98 / RL * 1e6, rel=0.01)
    assert got["strike_end_ua"] == pytest.approx(1.8 / RL * 1e6, rel=0.01)


def test_a_clamp_with_no_gcl_gives_no_on_time(tmp_path):
    with pytest.raises(MeasError):
        read_figures(run_deck(tmp_path, stand_ins(700e-9, 0.0, gcl=False)), NAMES)
