"""Tests of the bias_trim bench's measurement (benches/bias_trim.sp): the deck's own control block, run by ngspice
on a stand-in for the macro whose core current at each bias trim code is known.

The stand-in (written here) has funl_analog's pins; inside, the core's current is a behavioural source through
a coil named lld (as in funl_analog), I = I0 + U (w0 b0 + w1 b1 + w2 b2 + w3 b3) with b_k = BT_k / VDD, VG is
0.9 V + 10 mV a code, and every other pin is loaded by 10 kohm to VSS. The board (benches/board.spice) is the
product's."""
import pytest

from board_deck import run_board_deck
from funl_meas.ngdata import MeasError, read_figures

VDD = 1.8
I0 = 4.0e-3
U = 100e-6
PINS = "VDD VSS VSSI RFIN RFOUT DET IREF EN ENCAL BT0 BT1 BT2 BT3 B0 B1 B2 SAMPLE SWAP STROBE CMP LP"
NAMES = ["bt_step_min_ua", "bt_step_7_8_ua", "bt_lsb_ua", "bt_weight1", "bt_weight2", "bt_weight3", "bt_lo_pct",
         "bt_hi_pct", "id_bt8_ma", "vg_bt8_v", "idd_bt8_ma"]


def stand_in(weights, coil="lld", i0=I0):
    """funl_analog's stand-in: the core's current I0 + U sum(w_k b_k) through a coil from VDD to D."""
    w0, w1, w2, w3 = weights
    bits = [f"v(BT{k})/{VDD}" for k in range(4)]
    lines = [f".subckt funl_analog {PINS} params: kstrap=1"]
    lines += [f"rl_{p.lower()} {p} VSS 10k" for p in PINS.split() if p not in ("VSS", "VSSI", "VG")]
    lines += ["rl_vssi VSSI VSS 10k",
              f"{coil} VDD D 1n",
              f"bid D VSS I = {i0} + {U} * ({w0}*{bits[0]} + {w1}*{bits[1]} + {w2}*{bits[2]} + {w3}*{bits[3]})",
              f"bvg VG VSS V = 0.9 + 0.01 * ({bits[0]} + 2*{bits[1]} + 4*{bits[2]} + 8*{bits[3]})",
              ".ends funl_analog"]
    return "\n".join(lines) + "\n"


def run_deck(tmp_path, analog):
    """The deck with the stand-in for funl_analog and the real board (board_deck)."""
    return run_board_deck(tmp_path, "bias_trim.sp", analog, VDD)


def want(weights):
    """Known answers from the weights: the current at each code, its least step, the bits' weights, the range."""
    cur = [I0 + U * sum(w for k, w in enumerate(weights) if (c >> k) & 1) for c in range(16)]
    steps = [cur[c + 1] - cur[c] for c in range(15)]
    return {"bt_step_min_ua": min(steps) * 1e6, "bt_step_7_8_ua": steps[7] * 1e6,
            "bt_lsb_ua": (cur[15] - cur[0]) / 15 * 1e6,
            "bt_weight1": weights[1] / weights[0], "bt_weight2": weights[2] / weights[0],
            "bt_weight3": weights[3] / weights[0],
            "bt_lo_pct": (cur[0] / cur[8] - 1) * 100, "bt_hi_pct": (cur[15] / cur[8] - 1) * 100,
            "id_bt8_ma": cur[8] * 1e3, "vg_bt8_v": 0.98,
            # VDD's own 10 kohm to VSS draws from the supply beside the core (EN, BT3 and B2 have sources)
            "idd_bt8_ma": (cur[8] + VDD / 10e3) * 1e3}


# the least step first at 7 to 8 (negative, as in funl_bias with one switch a bit), then at 1 to 2 (positive)
@pytest.mark.parametrize("weights,at", [((1.0, 1.84, 3.21, 5.17), 7), ((1.0, 1.5, 4.2, 8.0), 1)])
def test_known_steps_least_in_both_places(tmp_path, weights, at):
    got = read_figures(run_deck(tmp_path, stand_in(weights)), NAMES)
    w = want(weights)
    for n in NAMES:
        # VDD's current: less the bond's drop (0.26 ohm) on VDD's 10 kohm
        tol = 1e-3 if n == "idd_bt8_ma" else 1e-4
        assert got[n] == pytest.approx(w[n], rel=tol, abs=1e-6), n
    steps = [U * (sum(x for k, x in enumerate(weights) if ((c + 1) >> k) & 1)
                  - sum(x for k, x in enumerate(weights) if (c >> k) & 1)) for c in range(15)]
    assert steps.index(min(steps)) == at
    assert got["bt_step_min_ua"] == pytest.approx(steps[at] * 1e6, rel=1e-4)


def test_no_core_current_prints_no_figure(tmp_path):
    out = run_deck(tmp_path, stand_in((1.0, 2.0, 4.0, 8.0), i0=-U))
    assert "the core drew no current" in out
    with pytest.raises(MeasError):
        read_figures(out, ["bt_step_min_ua"])


def test_missing_coil_prints_no_figure(tmp_path):
    out = run_deck(tmp_path, stand_in((1.0, 2.0, 4.0, 8.0), coil="lx"))
    with pytest.raises(MeasError):
        read_figures(out, ["bt_step_min_ua"])
