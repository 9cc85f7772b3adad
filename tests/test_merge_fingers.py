"""Tests of layout/merge_fingers.py: fingers of one transistor (either orientation) become one multi-finger
device with the sums of width, areas and perimeters on each net; devices that differ in any terminal, length or
width stay apart; other lines pass through; garbled input fails."""
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
import merge_fingers as mf  # noqa: E402

NET = """* extracted by Magic
.subckt cell D G S B
X0 D G S B sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.25 ps=2 w=3 l=0.15
X1 S G D B sky130_fd_pr__nfet_01v8 ad=0.2 pd=1 as=0.4 ps=4
+ w=3 l=0.15
X2 D G S B sky130_fd_pr__nfet_01v8 ad=0.1 pd=0.5 as=0.1 ps=0.5 w=3 l=0.15
X3 D G2 S B sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=3 l=0.15
X4 D G S B sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=3 l=0.5
X5 D G S B sky130_fd_pr__pfet_01v8 ad=1 pd=1 as=1 ps=1 w=3 l=0.15
X6 D S sky130_fd_pr__cap_mim_m3_1 l=30 w=30
C0 D S 1.5f
.ends cell
"""


def dev(text, name):
    line = next(ln for ln in text.splitlines() if ln.startswith(name + " "))
    tok = line.split()
    return tok[1:6], {k: float(v) for k, v in (t.split("=") for t in tok[6:])}


def test_three_fingers_in_both_orders_become_one():
    out, n_in, n_out = mf.merge(NET)
    assert (n_in, n_out) == (6, 4)
    nodes, p = dev(out, "X0")
    assert nodes == ["D", "G", "S", "B", "sky130_fd_pr__nfet_01v8"]
    assert p["w"] == pytest.approx(9) and p["nf"] == 3 and p["l"] == pytest.approx(0.15)
    # on D: 0.5 (X0's drain) + 0.4 (X1's source) + 0.1; on S: 0.25 + 0.2 + 0.1
    assert p["ad"] == pytest.approx(1.0) and p["as"] == pytest.approx(0.55)
    assert p["pd"] == pytest.approx(7.5) and p["ps"] == pytest.approx(3.5)
    assert "X1 " not in out and "X2 " not in out


def test_other_gate_length_or_model_stay_apart_and_the_rest_passes():
    out, _, _ = mf.merge(NET)
    for name in ("X3", "X4", "X5"):
        _, p = dev(out, name)
        assert p["nf"] == 1 and p["w"] == pytest.approx(3)
    assert "X6 D S sky130_fd_pr__cap_mim_m3_1 l=30 w=30" in out
    assert "C0 D S 1.5f" in out and ".ends cell" in out


@pytest.mark.parametrize("bad, why", [
    (NET.replace("ad=0.5 ", "ad=0.5x "), "not a number"),
    (NET.replace("ad=0.5 pd=3", "pd=3"), "no ad"),
    (NET.replace("w=3 l=0.5", "w=3 l=0.5 nf=2"), "nf or m"),
    (NET.replace("ad=0.1 ", "ad "), "not a parameter"),
    ("X0 D G S B sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=1 l=1\n", "no .subckt"),
])
def test_garbled_fails(bad, why):
    with pytest.raises(mf.MergeError, match=why):
        mf.merge(bad)


def test_command_line(tmp_path):
    src, dst = tmp_path / "in.spice", tmp_path / "out.spice"
    src.write_text(NET)
    r = subprocess.run([sys.executable, os.path.join(ROOT, "layout", "merge_fingers.py"), str(src), str(dst)],
                       capture_output=True, text=True)
    assert r.returncode == 0 and "6 transistor fingers into 4 devices" in r.stdout
    src.write_text(NET.replace("w=3 l=0.15\nX3", "w=3x l=0.15\nX3"))
    r = subprocess.run([sys.executable, os.path.join(ROOT, "layout", "merge_fingers.py"), str(src), str(dst)],
                       capture_output=True, text=True)
    assert r.returncode == 1 and "not a number" in r.stderr


def test_dummy_fingers_on_one_net():
    # two dummies with drain and source both on S: their areas and perimeters land on S, split evenly
    net = NET.replace("C0 D S 1.5f", "X7 S G S B sky130_fd_pr__nfet_01v8 ad=0.2 pd=1 as=0.3 ps=2 w=3 l=0.15\n"
                      "X8 S G S B sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.4 ps=1 w=3 l=0.15\nC0 D S 1.5f")
    out, n_in, n_out = mf.merge(net)
    assert (n_in, n_out) == (8, 5)
    nodes, p = dev(out, "X7")
    assert nodes[0] == nodes[2] == "S" and p["nf"] == 2 and p["w"] == pytest.approx(6)
    assert p["ad"] == pytest.approx(0.5) and p["as"] == pytest.approx(0.5)
    assert p["pd"] == pytest.approx(2.5) and p["ps"] == pytest.approx(2.5)
    assert "X8 " not in out


def _wide(n, w=20):
    lines = [".subckt c D G S B"]
    for i in range(n):
        lines.append(f"X{i} D G S B sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=0.5 ps=1 w={w} l=0.18")
    return "\n".join(lines + [".ends c"]) + "\n"


def test_a_group_wider_than_the_model_takes_becomes_m_equal_instances():
    # 128 fingers of 20 um (MCL's 2.56 mm): four instances of 32 fingers, written once with m=4
    out, n_in, n_out = mf.merge(_wide(128))
    assert (n_in, n_out) == (128, 1)
    rows = [ln for ln in out.splitlines() if ln.startswith("X")]
    assert len(rows) == 1
    _, p = dev(out, "X0")
    assert p["w"] == pytest.approx(640) and p["nf"] == 32 and p["m"] == 4
    # each instance carries a quarter of the areas and perimeters on each net
    assert p["ad"] == pytest.approx(32) and p["as"] == pytest.approx(16)
    assert p["pd"] == pytest.approx(64) and p["ps"] == pytest.approx(32)


def test_an_uneven_wide_group_becomes_separate_devices_that_keep_every_finger():
    out, _, _ = mf.merge(_wide(53))   # 1060 um, a prime count: two devices, 27 and 26 fingers
    rows = [ln for ln in out.splitlines() if ln.startswith("X")]
    assert len(rows) == 2
    ps = [dev(out, r.split()[0])[1] for r in rows]
    assert sorted(p["nf"] for p in ps) == [26, 27]
    assert sum(p["w"] for p in ps) == pytest.approx(1060)
    assert sum(p["ad"] for p in ps) == pytest.approx(53)
    assert all("m" not in p for p in ps)


def test_a_wide_group_takes_more_instances_when_they_divide_evenly():
    out, _, _ = mf.merge(_wide(51))   # 1020 um: k = 2 does not divide 51, 3 does
    _, p = dev(out, "X0")
    assert p["nf"] == 17 and p["m"] == 3


def test_a_group_of_exactly_the_widest_instance_stays_one():
    out, _, _ = mf.merge(_wide(50))   # 1000 um
    _, p = dev(out, "X0")
    assert p["nf"] == 50 and "m" not in p


DIODES = """.subckt esd PAD VSS VSSI
X11 VSS VSSI sky130_fd_pr__diode_pd2nw_05v5 perim=64 area=15.75
X100 VSSI VSS sky130_fd_pr__diode_pw2nd_05v5 perim=54
+ area=13.25
X42 snb VSSI sky130_fd_pr__cap_mim_m3_1 l=50 w=50
X124 snb VSS sky130_fd_pr__res_generic_po w=38 l=7.1
.ends esd
"""


def test_kit_diodes_get_no_series_node_and_keep_their_size():
    out, n_in, n_out = mf.merge(DIODES)
    assert (n_in, n_out) == (0, 0)
    assert "X11 VSS VSSI sky130_fd_pr__diode_pd2nw_05v5 perim=64 area=15.75 rs_int=0" in out
    assert "X100 VSSI VSS sky130_fd_pr__diode_pw2nd_05v5 perim=54 area=13.25 rs_int=0" in out
    # neither the capacitor nor the resistor takes it
    assert "X42 snb VSSI sky130_fd_pr__cap_mim_m3_1 l=50 w=50\n" in out
    assert "X124 snb VSS sky130_fd_pr__res_generic_po w=38 l=7.1\n" in out
    assert out.count("rs_int") == 2


@pytest.mark.parametrize("bad, why", [
    (DIODES.replace("area=15.75", "area=15.75 rs_int=1"), "rs_int already set"),
    (DIODES.replace("perim=64", "perim=6x4"), "not a number"),
])
def test_garbled_diodes_fail(bad, why):
    with pytest.raises(mf.MergeError, match=why):
        mf.merge(bad)
