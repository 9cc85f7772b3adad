"""Tests of the sh_supply block bench's measurement (benches/blocks/sh_supply.sp): the deck's own control block,
run by ngspice at tt with stand-ins for funl_det, funl_sh and funl_cmp whose supply error is known.

The stand-ins (written here) keep the leaves' pins. DETR = 1.2 V + (VDD - vdd), SMP = DETR (the held sample rides
on DETR exactly), DETI = 1.2 V + (1 + ka + kb fr / 1 MHz) (VDD - vdd): with 20 mV peak of sine on VDD from 400 ns
the difference DETI - SMP carries (ka + kb fr / 1 MHz) x 20 mV of it, so the deck must print 20 (ka + 0.1 kb) mV at
0.1 MHz (at the ripple's first peak, signed), 20 |ka + kb| mV at 1 MHz, 20 |ka + 5 kb| mV at 5 MHz and the
largest of the three. The kit's buffers that drive SAMPLE stay the kit's."""
import os
import subprocess

import pytest

from funl_meas.ngdata import MeasError, read_figures

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
NAMES = ["sup_err_100k_mv", "sup_err_1m_mv", "sup_err_5m_mv", "sup_err_max_mv"]


def stand_ins(ka, kb, detr=True):
    """funl_det, funl_sh and funl_cmp stand-ins; detr False leaves funl_det's DETR pin out (a missing input)."""
    det_pins = "IN VBD ENCAL DETI DET DETR VDD VSS" if detr else "IN VBD ENCAL DETI DET VDD VSS"
    lines = [f".subckt funl_det {det_pins}",
             "rin IN VSS 1k", "rvbd VBD VSS 1meg",
             f"bdeti DETI VSS V = 1.2 + (1 + {ka} + {kb} * fr / 1e6) * (v(VDD, VSS) - vdd)",
             "bdet DET VSS V = v(DETI, VSS)"]
    if detr:
        lines += ["bdetr DETR VSS V = 1.2 + (v(VDD, VSS) - vdd)"]
    lines += [".ends funl_det",
              ".subckt funl_sh IN SAMPLE SAMPLE_B SMP REF VDD VSS",
              "rsa SAMPLE VSS 1meg", "rsb SAMPLE_B VSS 1meg",
              "bsmp SMP VSS V = v(REF, VSS)", ".ends funl_sh",
              ".subckt funl_cmp INA INB SWAP STROBE ENCAL CMP VDD VSS",
              "rcmp CMP VSS 1meg", ".ends funl_cmp"]
    return "\n".join(lines) + "\n"


def run_deck(tmp_path, cells):
    """The deck as make sh-supply writes it at tt (its lines for the kit moved to $PDK_ROOT), with the stand-ins in
    place of the three xschem netlists."""
    with open(os.path.join(ROOT, "benches", "blocks", "sh_supply.sp")) as f:
        deck = f.read()
    incs = [f".include ../../build/xschem/{c}.spice\n" for c in ("funl_det", "funl_sh", "funl_cmp")]
    for inc in incs:
        assert inc in deck
    deck = deck.replace(incs[0], cells).replace(incs[1], "").replace(incs[2], "")
    deck = deck.replace("/opt/pdk/", PDK.rstrip("/") + "/")
    (tmp_path / "run.sp").write_text(deck)
    r = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=600)
    return r.stdout + r.stderr


@pytest.mark.parametrize("ka, kb, worst", [(0.01, 0.002, "sup_err_5m_mv"), (0.03, -0.004, "sup_err_100k_mv")])
def test_known_errors_worst_in_both_orders(tmp_path, ka, kb, worst):
    got = read_figures(run_deck(tmp_path, stand_ins(ka, kb)), NAMES)
    want = {"sup_err_100k_mv": 20 * (ka + 0.1 * kb), "sup_err_1m_mv": 20 * abs(ka + kb),
            "sup_err_5m_mv": 20 * abs(ka + 5 * kb)}
    for n, w in want.items():
        # the 0.1 MHz figure is a 4 ns mean at the sine's crest (1e-5 low); the peaks are on a 5 ps grid
        assert got[n] == pytest.approx(w, rel=2e-3, abs=2e-4), n
    assert got["sup_err_max_mv"] == pytest.approx(abs(want[worst]), rel=2e-3)
    assert max(want, key=lambda n: abs(want[n])) == worst


def test_missing_detr_prints_no_figure(tmp_path):
    out = run_deck(tmp_path, stand_ins(0.01, 0.002, detr=False))
    for n in NAMES:
        with pytest.raises(MeasError):
            read_figures(out, [n])
