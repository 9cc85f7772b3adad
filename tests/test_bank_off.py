"""Tests of the bank_off bench's measurement (benches/bank_off.sp): the deck's own control block, run by ngspice
on a stand-in for the macro whose off-drain voltages are known.

The stand-in (written here) has funl_analog's pins; inside, behavioural sources give D and each bank drain X_k
a tone whose amplitude grows with the tank code on the pins (1 + 0.05 code), each gate its pin less 50 mV, and a
50 mA current at 3.1 GHz into VSS through the board's ground bonds, so that a drain measured against ground
instead of VSS would read some 0.2 V off. The board (benches/board.spice) is the product's."""
import pytest

from board_deck import run_board_deck
from funl_meas.ngdata import MeasError, read_figures

VDD = 1.98
VMID = 0.99
PINS = "VDD VSS VSSI RFIN RFOUT DET IREF EN ENCAL BT0 BT1 BT2 BT3 B0 B1 B2 SAMPLE SWAP STROBE CMP LP"
NAMES = ["vds_max_x0", "vds_max_x1", "vds_max_x2", "off_vds_max", "off_vds_code", "off_vdg_max", "off_vd_min",
         "d_pk_max"]


def stand_in(amps, drains=(0, 1, 2)):
    """funl_analog's stand-in: X_k = VMID + amps[k] (1 + 0.05 code) sin(w0 t) for k in drains."""
    sine = "sin(2*3.14159265358979*1.2276e9*time)"
    lines = [f".subckt funl_analog {PINS} params: kstrap=1"]
    lines += [f"rl_{p.lower()} {p} VSS 10k" for p in PINS.split() if p not in ("VSS", "VSSI")]
    lines += ["rl_vssi VSSI VSS 10k",
              "ibn 0 VSS sin(0 50m 3.1e9)",
              f"bcode code 0 V = (v(B0) + 2 * v(B1) + 4 * v(B2)) / {VDD}",
              f"bd D VSS V = {VDD} + 0.5 * (1 + 0.05 * v(code)) * {sine}"]
    lines += [f"bg{k} B{k}A VSS V = v(B{k}) - 0.05" for k in range(3)]
    lines += ["xbank D B0A B1A B2A code VDD VSS stand_bank", ".ends funl_analog",
              ".subckt stand_bank D B0 B1 B2 code VDD VSS"]
    lines += [f"bx{k} X{k} VSS V = {VMID} + {amps[k]} * (1 + 0.05 * v(code)) * {sine}" for k in drains]
    lines += [".ends stand_bank"]
    return "\n".join(lines) + "\n"


def run_deck(tmp_path, analog):
    """The deck with the stand-in for funl_analog and the real board (board_deck)."""
    return run_board_deck(tmp_path, "bank_off.sp", analog, VDD)


def want(amps):
    """Known answers: switch k is off at the codes 0..6 with bit k low; its worst is at the largest of them."""
    last = {0: 6, 1: 5, 2: 3}
    pk = {k: amps[k] * (1 + 0.05 * last[k]) for k in range(3)}
    kw = max(range(3), key=lambda k: pk[k])
    return {"vds_max_x0": VMID + pk[0], "vds_max_x1": VMID + pk[1], "vds_max_x2": VMID + pk[2],
            "off_vds_max": VMID + pk[kw], "off_vds_code": last[kw], "off_vdg_max": VMID + pk[kw] + 0.05,
            "off_vd_min": VMID - pk[kw], "d_pk_max": 0.5 * 1.3}


@pytest.mark.parametrize("amps", [(0.20, 0.21, 0.30), (0.30, 0.21, 0.20)])
def test_known_peaks_worst_in_both_orders(tmp_path, amps):
    out = run_deck(tmp_path, stand_in(amps))
    got = read_figures(out, NAMES)
    w = want(amps)
    for n in NAMES:
        # peaks from samples at most 20 ps apart (0.3% low at worst); D's mean over 49.1 periods (5 mV)
        tol = 6e-3 if n == "d_pk_max" else 3e-3
        assert got[n] == pytest.approx(w[n], abs=tol), n
    # the two orders put the worst on different switches and codes
    assert got["off_vds_code"] == (3 if amps[2] > amps[0] else 6)


def test_missing_drain_prints_no_figure(tmp_path):
    out = run_deck(tmp_path, stand_in((0.2, 0.2, 0.2), drains=(0, 2)))
    assert "no figures" in out
    with pytest.raises(MeasError):
        read_figures(out, ["off_vds_max"])
    with pytest.raises(MeasError):
        read_figures(out, ["vds_max_x0"])
