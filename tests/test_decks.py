"""Tests of the deck runner (funl_meas.decks): the snapshot, ROOT's filling, a deck's run and its failures, and
the .ac helpers (known answers in both orders; missing or garbled input fails)."""
import pytest

from funl_meas import decks
from funl_meas.ngdata import MeasError


def test_snapshot_is_made_once(tmp_path):
    root = tmp_path / "root"
    for rel in decks.SNAPSHOT:
        (root / rel).parent.mkdir(parents=True, exist_ok=True)
        (root / rel).write_text("first\n")
    snap = decks.snapshot(str(tmp_path / "run"), str(root))
    for rel in decks.SNAPSHOT:
        (root / rel).write_text("edited during the run\n")
    assert decks.snapshot(str(tmp_path / "run"), str(root)) == snap
    for rel in decks.SNAPSHOT:
        assert open(f"{snap}/{rel}").read() == "first\n"


def ac_text(values):
    return "\n".join(f"s21_code{k}_db = {v}" for k, v in enumerate(values)) + "\n"


def test_at_code_known_both_orders():
    up = [8.0, 10.0, 12.0, 14.5, 14.0, 12.0, 10.0, 8.0]
    assert decks.at_code(decks.ac_all(ac_text(up)), 3) == (14.5, 0.0)
    s21, loss = decks.at_code(decks.ac_all(ac_text(up)), 4)
    assert (s21, loss) == (14.0, pytest.approx(0.5))
    down = up[::-1]                      # the best now at code 4
    s21, loss = decks.at_code(decks.ac_all(ac_text(down)), 3)
    assert (s21, loss) == (14.0, pytest.approx(0.5))
    assert decks.at_code(decks.ac_all(ac_text(down)), 4) == (14.5, 0.0)


def test_ac_all_missing_or_garbled_fail():
    vals = [1, 2, 3, 4, 5, 6, 7, 8]
    with pytest.raises(MeasError):
        decks.ac_all(ac_text(vals[:7]))
    with pytest.raises(MeasError):
        decks.ac_all(ac_text(vals).replace("s21_code5_db = 6", "s21_code5_db = nan"))


def test_fill_root_leaves_comments_and_other_words():
    t = "* ROOT in a comment\n.include ROOT/spice/x.spice\nROOTS stays\n"
    assert decks.fill_root(t, "/snap") == "* ROOT in a comment\n.include /snap/spice/x.spice\nROOTS stays\n"


class Proc:
    def __init__(self, rc=0, out="ok\n"):
        self.returncode, self.stdout, self.stderr = rc, out, ""


def env_for(tmp_path):
    return {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": "/h/header.spice", "SIGNOFF_NETLIST": "/c/cells.spice"}


def test_run_deck_puts_header_and_cells_after_the_title(monkeypatch, tmp_path):
    seen = []
    monkeypatch.setattr(decks.subprocess, "run", lambda cmd, **k: seen.append((cmd, k["cwd"])) or Proc())
    log = decks.run_deck("ac", "* title\nr1 a 0 1\n.end\n", env_for(tmp_path))
    assert log == "ok\n" and (tmp_path / "ac.log").read_text() == "ok\n"
    assert (tmp_path / "ac.sp").read_text() == \
        "* title\n.include /h/header.spice\n.include /c/cells.spice\nr1 a 0 1\n.end\n"
    assert seen == [(["ngspice", "-b", str(tmp_path / "ac.sp")], str(tmp_path))]
    decks.run_deck("nom", "* t\nx\n", env_for(tmp_path), header="/h/nominal.spice")
    assert "\n.include /h/nominal.spice\n" in (tmp_path / "nom.sp").read_text()


@pytest.mark.parametrize("proc", [Proc(rc=1), Proc(out="Error: unknown subckt\n"),
                                  Proc(out="doAnalyses: TRAN:  Timestep too small; failed\n"),
                                  Proc(out="fatal error in the model\n")])
def test_run_deck_failures(monkeypatch, tmp_path, proc):
    monkeypatch.setattr(decks.subprocess, "run", lambda cmd, **k: proc)
    with pytest.raises(MeasError):
        decks.run_deck("ac", "* title\nbody\n", env_for(tmp_path))


def test_run_deck_needs_a_title_and_a_body(tmp_path):
    with pytest.raises(MeasError):
        decks.run_deck("ac", "* only a title", env_for(tmp_path))


def test_ac_s21_runs_the_ac_deck_on_the_snapshot(monkeypatch, tmp_path):
    root = tmp_path / "root"
    for rel in decks.SNAPSHOT + (decks.AC_DECK,):
        (root / rel).parent.mkdir(parents=True, exist_ok=True)
        (root / rel).write_text("* t\n.include ROOT/spice/funl_analog.spice\n")
    run = tmp_path / "run"
    run.mkdir()
    monkeypatch.setattr(decks.subprocess, "run", lambda cmd, **k: Proc(out=ac_text(range(8))))
    assert decks.ac_s21(env_for(run), str(root)) == [0, 1, 2, 3, 4, 5, 6, 7]
    assert f".include {run}/src/spice/funl_analog.spice" in (run / "ac.sp").read_text()


def test_with_lp_puts_the_param_before_the_last_end():
    text = "title\n.include a\n.control\nop\n.endc\n.end\n"
    out = decks.with_lp(text)
    assert out.split("\n") == ["title", ".include a", ".control", "op", ".endc", ".param lp = 1", ".end", ""]
    # the last .end of two (a deck's .end is its last one); .endc and .ends are not .end
    assert decks.with_lp("t\n.end\nx\n .END \n").split("\n") == ["t", ".end", "x", ".param lp = 1", " .END ", ""]
    with pytest.raises(MeasError, match=".end"):
        decks.with_lp("t\n.subckt a\n.ends\n.endc\n")


def test_ac_s21_in_the_low_power_mode(monkeypatch, tmp_path):
    seen = {}

    def fake_run(name, text, env, header=None):
        seen[name] = text
        return "\n".join(f"s21_code{k}_db = {k}" for k in range(8))
    monkeypatch.setattr(decks, "run_deck", fake_run)
    env = {"SIGNOFF_DIR": str(tmp_path)}
    assert decks.ac_s21(env, ".", name="ac_lp", lp=True) == [float(k) for k in range(8)]
    assert decks.ac_s21(env, ".") == [float(k) for k in range(8)]
    assert ".param lp = 1" in seen["ac_lp"] and ".param lp = 1" not in seen["ac"]
    assert seen["ac_lp"].replace(".param lp = 1\n", "") == seen["ac"]
