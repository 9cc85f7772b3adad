"""Tests of M1's drain-current probe (funl_meas.core_probe) and of the compression deck's probe lines.

The parser: M1 found by its nodes in either order of drain and source, with continuation lines and any case;
none, two, or funl_core missing or doubled fail. The deck's own probe lines (benches/records/p1db_tran.sp, from
`shell` to `save $m1_id`) then run in ngspice on the kit's nfet in a stand-in funl_core, with M1 drawn in each
order of drain and source: N1 driven +-0.5 V about S at 1 MHz (the device's charging currents some 1e-4 of its
conduction current), the current into N1 measured by a 0 V source, and p1db_post's signed [id] must equal it;
and with M1 off and its drain swung at f0, [id] holds none of the charging current that the terminal carries."""
import os
import subprocess

import numpy as np
import pytest

from funl_meas import core_probe
from funl_meas.ngdata import MeasError, read_wrdata
from funl_meas.p1db_post import m1_drain_current

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
M2 = "X1 D VCAS n1 VSSI sky130_fd_pr__nfet_01v8 w=201.6 l=0.25 nf=48 ad=29.232 as=30.45 pd=215.52 ps=224.5"
MCX = "X29 S G S VSSI sky130_fd_pr__nfet_01v8 w=21.5 l=0.5 nf=5 ad=1.8705 as=1.8705 pd=13.77 ps=13.77"
DUMMY = "X2 S S S VSSI sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 nf=2"


def core(*devices, name="funl_core"):
    return "\n".join([f"* {name}, extracted by Magic", f".subckt {name} G S D OUT VCAS VSSI VSS", *devices,
                      "Cw6 D n1 4.71786e-14", f".ends {name}", ""])


def test_found_by_nodes_in_either_order():
    m1 = "X4 S G n1 VSSI sky130_fd_pr__nfet_01v8 w=108 l=0.15 nf=48 ad=17.82 as=17.82 pd=123.84 ps=123.84"
    assert core_probe.find_m1(core(M2, DUMMY, m1, MCX)) == ("X4", "S", "n1")
    m1 = "X17 n1 G S VSSI sky130_fd_pr__nfet_01v8 w=108 l=0.15 nf=48"
    assert core_probe.find_m1(core(MCX, m1, M2)) == ("X17", "n1", "S")
    # the schematic's spelling: upper case, a continuation line, quoted expressions
    m1 = "XM1 N1 G S VSSI sky130_fd_pr__nfet_01v8 L=0.15 W=108 nf=48\n+ ad='int((nf+1)/2) * W/nf * 0.29' m=1"
    assert core_probe.find_m1(core(m1, "XM2 D VCAS N1 VSSI sky130_fd_pr__nfet_01v8 L=0.25 W=201.6 nf=48"))[0] == "XM1"
    # another cell's device with the same nodes is not funl_core's
    other = core("X9 S G n1 VSSI sky130_fd_pr__nfet_01v8 w=1 l=0.15", name="funl_bank")
    assert core_probe.find_m1(other + core(M2, "X4 S G n1 VSSI sky130_fd_pr__nfet_01v8 w=108 l=0.15")) \
        == ("X4", "S", "n1")


def test_none_two_or_no_core_fail():
    with pytest.raises(MeasError, match="0 devices"):
        core_probe.find_m1(core(M2, MCX, DUMMY))
    a = "X4 S G n1 VSSI sky130_fd_pr__nfet_01v8 w=54 l=0.15 nf=24"
    b = "X5 n1 G S VSSI sky130_fd_pr__nfet_01v8 w=54 l=0.15 nf=24"
    with pytest.raises(MeasError, match="2 devices"):
        core_probe.find_m1(core(a, b, M2))
    with pytest.raises(MeasError, match="0 definitions"):
        core_probe.find_m1(core(a, name="funl_bank"))
    with pytest.raises(MeasError, match="2 definitions"):
        core_probe.find_m1(core(a) + core(a))
    with pytest.raises(MeasError, match="no .ends"):
        core_probe.find_m1(core(a).replace(".ends funl_core", ""))
    with pytest.raises(MeasError):      # a copy count: [id] would be one copy's
        core_probe.find_m1(core("X4 S G n1 VSSI sky130_fd_pr__nfet_01v8 w=54 l=0.15 nf=24 m=2"))
    with pytest.raises(MeasError):      # a pfet or a resistor with those nodes is not M1, but nodes short of four are
        core_probe.find_m1(core("X4 S G sky130_fd_pr__nfet_01v8 w=54 l=0.15"))


def test_vector_name_and_script(tmp_path):
    assert core_probe.id_vector("X4", "xdut.xcore") == "@m.xdut.xcore.x4.msky130_fd_pr__nfet_01v8[id]"
    with pytest.raises(MeasError):
        core_probe.id_vector("X4", "xdut..xcore")
    cells = tmp_path / "cells.spice"
    cells.write_text(core(M2, "X4 S G n1 VSSI sky130_fd_pr__nfet_01v8 w=108 l=0.15 nf=48"))
    out = tmp_path / "m1_probe.ctl"
    assert core_probe.main([str(cells), "xdut.xcore", str(out)]) == 0
    assert 'set m1_id = "@m.xdut.xcore.x4.msky130_fd_pr__nfet_01v8[id]"' in out.read_text()
    cells.write_text(core(M2))
    assert core_probe.main([str(cells), "xdut.xcore", str(out)]) == 1
    assert not out.exists()                 # the script of the run before is gone too
    assert core_probe.main([str(tmp_path / "none.spice"), "xdut.xcore", str(out)]) == 1
    assert not out.exists()


def probe_lines():
    """The bench's probe lines, from `shell` to `save $m1_id`, with $ROOT filled as signoff fills it."""
    with open(os.path.join(ROOT, "benches", "records", "p1db_tran.sp")) as f:
        lines = f.read().splitlines()
    i = next(k for k, x in enumerate(lines) if x.startswith("shell ") and "core_probe" in x)
    j = lines.index("save $m1_id")
    return [x.replace("$ROOT", ROOT) for x in lines[i:j + 1]]


def run_stand_in(tmp_path, m1_line, vd="dc 0 sin(0 0.5 1e6)", vg=1.2, tran="5n 2u 0 5n"):
    """The probe lines on a stand-in: xdut (funl_analog's place) holds xcore, a funl_core of M1 alone, N1 fed
    through a 0 V source vn1 from port D; by default D swings 0.5 V about S at 1 MHz, G at 1.2 V."""
    (tmp_path / "cells.spice").write_text(
        "\n".join([".subckt funl_core G S D OUT VCAS VSSI VSS", m1_line, "vn1 D n1 0", ".ends funl_core",
                   ".subckt stand G S D VSSI", "xcore G S D out vcas VSSI VSSI funl_core", ".ends stand", ""]))
    deck = ["* core_probe stand-in",
            f".lib {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice tt",
            ".include cells.spice",
            "xdut g s d 0 stand",
            f"vd d 0 {vd}",
            "vs s 0 0",
            f"vg g 0 {vg}",
            ".save v(xdut.xcore.n1) v(s)",
            ".control",
            "set num_threads=1",
            *probe_lines(),
            "save i(v.xdut.xcore.vn1)",
            f"tran {tran}",
            "wrdata probe.dat v(xdut.xcore.n1) v(s) $m1_id i(v.xdut.xcore.vn1)",
            ".endc",
            ".end"]
    (tmp_path / "run.sp").write_text("\n".join(deck) + "\n")
    r = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    return r.stdout + r.stderr


@pytest.mark.parametrize("m1_line", ["X4 S G n1 VSSI sky130_fd_pr__nfet_01v8 w=108 l=0.15 nf=48",
                                     "X7 n1 G S VSSI sky130_fd_pr__nfet_01v8 w=108 l=0.15 nf=48"])
def test_deck_probe_lines_give_the_current_into_n1(tmp_path, m1_line):
    log = run_stand_in(tmp_path, m1_line)
    assert "core_probe: M1 is " + m1_line.split()[0] in log, log[-2000:]
    t, y = read_wrdata(str(tmp_path / "probe.dat"), 4, False, increasing="nondecreasing")
    v_n1, v_s, i_sense, i_into_n1 = y
    assert np.min(i_sense) > -1e-9                     # ngspice's [id]: the conducting sense
    assert np.max(v_n1 - v_s) > 0.49 and np.min(v_n1 - v_s) < -0.49
    i = m1_drain_current(i_sense, v_n1, v_s)
    scale = np.max(np.abs(i_into_n1))
    assert scale > 1e-2                                # tens of mA each way at 0.5 V and 1.2 V of gate
    assert np.max(np.abs(i - i_into_n1)) < 1e-3 * scale


def test_deck_probe_fails_without_m1(tmp_path):
    log = run_stand_in(tmp_path, "X4 S G n2 VSSI sky130_fd_pr__nfet_01v8 w=108 l=0.15 nf=48")
    assert "core_probe: 0 devices" in log and "fatal error" in log
    assert not (tmp_path / "probe.dat").exists()


def test_id_leaves_out_charging_currents(tmp_path):
    # G at 0 (off), N1 at 1 V with 0.3 V at f0: the terminal carries some 0.1 mA into the capacitances, [id] pA
    log = run_stand_in(tmp_path, "X4 S G n1 VSSI sky130_fd_pr__nfet_01v8 w=108 l=0.15 nf=48",
                       vd="dc 1 sin(1 0.3 1.2276e9)", vg=0, tran="5p 4n 0 5p")
    t, y = read_wrdata(str(tmp_path / "probe.dat"), 4, False, increasing="nondecreasing")
    w = t > 2e-9
    assert np.max(np.abs(y[3][w])) > 5e-5, log[-2000:]
    assert np.max(np.abs(y[2][w])) < 1e-9
