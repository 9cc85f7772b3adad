"""Tests of the records of the search's tolerance (funl_meas.search_records): the cases, the seeds of largest
offset of each sign, a case's figures and loss from the trim bench's output and .ac, the record with a miss and
with a failed case. No simulation."""
import os

import pytest

from funl_meas import search_records as sr
from funl_meas.ngdata import MeasError

S21 = [10.0, 12.0, 14.0, 14.5, 13.0, 11.0, 9.0, 8.0]          # best code 3


def sample(seed, x, d="/s"):
    return dict(seed=seed, offset_steps=x, det_step_mv=18.5, dir=f"{d}/{seed}")


def test_seed_extremes_each_sign_and_order():
    a, b, c = sample(1, 0.3), sample(2, -0.4), sample(3, 0.1)
    assert sr.seed_extremes([a, b, c]) == (a, b)
    assert sr.seed_extremes([c, b, a]) == (a, b)
    # every sample of one sign (as in record R8 at ss_hot): the largest and the nearest to the other sign
    d = sample(4, 0.58)
    assert sr.seed_extremes([a, c, d]) == (d, c)
    assert sr.seed_extremes([sample(5, -0.1), sample(6, -0.6)])[0]["seed"] == 5


def test_seed_extremes_bad_fails():
    with pytest.raises(MeasError):
        sr.seed_extremes([sample(1, 0.3)])
    with pytest.raises(MeasError):
        sr.seed_extremes([sample(1, 0.3), sample(2, float("nan"))])
    with pytest.raises(MeasError):
        sr.seed_extremes([sample(1, 0.3), sample(2, None)])


def test_the_cases():
    seeds = {"ss_hot": [sample(6, 0.59), sample(11, 0.17)], "ff_cold": [sample(6, 0.18), sample(2, 0.06)]}
    cases = sr.tone_cases(seeds)
    assert len(cases) == 16 and len({c.name() for c in cases}) == 16
    nominal = [c for c in cases if c.seed is None]
    assert sorted((c.corner, c.tone_dbm) for c in nominal) == sorted(
        (c, p) for c in ("tt", "ss_hot", "ss_cold", "ff_cold") for p in (-32.0, -28.0))
    seeded = [c for c in cases if c.seed is not None]
    assert {(c.corner, c.seed, c.tone_dbm) for c in seeded} == {
        (c, s["seed"], p) for c in ("ss_hot", "ff_cold") for s in seeds[c] for p in (-32.0, -28.0)}
    assert all(c.ripple_mv == 0 for c in cases)
    rip = sr.ripple_cases()
    assert len(rip) == 16 and len({c.name() for c in rip}) == 16
    assert {(c.corner, c.ripple_hz, c.ripple_deg) for c in rip} == {
        (c, f, d) for c in ("ss_hot", "ff_cold") for f in (0.3e6, 1e6) for d in (0.0, 90.0, 180.0, 270.0)}
    assert all(c.ripple_mv == 20.0 and c.tone_dbm == -30.0 and c.seed is None for c in rip)
    assert all(0.1e6 <= c.ripple_hz <= 5e6 for c in rip)


def test_case_options_as_signoff_sets_them():
    c = sr.Case("ff_cold", ripple_mv=20.0, ripple_hz=1e6, ripple_deg=270.0)
    assert c.env() == {"SIGNOFF_TONE_DBM": "-30", "SIGNOFF_RIPPLE_MV": "20", "SIGNOFF_RIPPLE_HZ": "1e+06",
                       "SIGNOFF_RIPPLE_DEG": "270"}
    assert sr.signoff_cmd(c, "/o") == ["signoff", "sim", "benches/records/records.toml", "trim_options",
                                        "--corner", "ff_cold", "--out", "/o", "--at", "tone_dbm=-30",
                                        "--at", "ripple_mv=20", "--at", "ripple_hz=1e+06", "--at", "ripple_deg=270"]
    t = sr.Case("tt", tone_dbm=-32.0)
    assert t.env() == {"SIGNOFF_TONE_DBM": "-32"} and t.ripple() == "none" and t.devices() == "nominal"
    # the trim bench reads them back as they were meant
    from funl_meas import trim_bench as tb
    o = tb.options_from_env(c.env())
    assert o.tone_dbm == -30.0 and o.ripple == tb.Ripple(0.02, 1e6, 270.0)


def trim_log(code=2, code_nom=3, s21=S21):
    best = max(s21)
    ls, lst = best - s21[code], best - s21[code_nom]
    return "\n".join(["noise", f"code = {code}", "done_us = 1.35", "tone_gain_db = 14.7",
                      "tone_gain_stored_db = 14.7", "rfout_resid_dbc = -66", f"code_nominal = {code_nom}",
                      f"s21_search_db = {s21[code]}", f"loss_search_db = {ls}", f"s21_stored_db = {s21[code_nom]}",
                      f"loss_stored_db = {lst}", f"s21_db = {min(s21[code], s21[code_nom])}",
                      f"s21_loss_db = {max(ls, lst)}", ""])


def write_ac(d, s21=S21):
    os.makedirs(d, exist_ok=True)
    with open(os.path.join(d, "ac.log"), "w") as f:
        f.write("Circuit: x\n" + "".join(f"s21_code{k}_db = {v}\n" for k, v in enumerate(s21)))


def test_case_figures_loss_known(tmp_path):
    write_ac(tmp_path)
    f = sr.case_figures(str(tmp_path), trim_log(code=2, code_nom=3))
    assert f["best_code"] == 3 and f["s21_best_db"] == 14.5
    assert f["code"] == 2 and f["code_nominal"] == 3
    assert f["loss_search_db"] == pytest.approx(0.5) and f["loss_stored_db"] == 0.0
    assert f["s21_loss_db"] == pytest.approx(0.5)                    # the worse of the two
    # both orders: the stored code the worse one
    f = sr.case_figures(str(tmp_path), trim_log(code=3, code_nom=4))
    assert f["s21_loss_db"] == pytest.approx(1.5)


def test_case_figures_bad_fails(tmp_path):
    with pytest.raises(MeasError):                                    # no .ac
        sr.case_figures(str(tmp_path), trim_log())
    write_ac(tmp_path)
    with pytest.raises(MeasError):                                    # a figure missing
        sr.case_figures(str(tmp_path), trim_log().replace("done_us = 1.35\n", ""))
    with pytest.raises(MeasError):                                    # the .ac of another run
        sr.case_figures(str(tmp_path), trim_log(s21=[x + 0.1 for x in S21]))
    with pytest.raises(MeasError):                                    # a loss that is not best less stored
        sr.case_figures(str(tmp_path), trim_log().replace("loss_search_db = 0.5", "loss_search_db = 0.4"))
    with pytest.raises(MeasError):                                    # s21_loss_db not the worse
        sr.case_figures(str(tmp_path), trim_log().replace("s21_loss_db = 0.5", "s21_loss_db = 0.0"))
    with pytest.raises(MeasError):                                    # a code that is no code
        sr.case_figures(str(tmp_path), trim_log().replace("code = 2", "code = 2.5"))


def test_run_folder(tmp_path):
    with pytest.raises(MeasError):
        sr.run_folder(str(tmp_path))
    os.makedirs(tmp_path / "spec" / "trim_options" / "tt_tone_dbm_-32.0")
    assert sr.run_folder(str(tmp_path)).endswith("tt_tone_dbm_-32.0")
    os.makedirs(tmp_path / "spec" / "trim_options" / "tt_tone_dbm_-28.0")
    with pytest.raises(MeasError):
        sr.run_folder(str(tmp_path))


def fake_runner(losses, fail=()):
    """A runner that gives each case, in order of call by name, a loss; cases named in fail fail."""
    def run(case, work, root):
        if case.name() in fail:
            return sr.Result(case, error="signoff sim exit 1 (case.log)", minutes=1.0)
        loss = losses.get(case.name(), 0.1)
        return sr.Result(case, figs=dict(code=2, code_nominal=2, best_code=3, loss_search_db=loss,
                                         loss_stored_db=loss, s21_loss_db=loss, done_us=1.3, tone_gain_db=15.0),
                         minutes=12.0)
    return run


def test_ripple_record_met_and_missed(tmp_path):
    path = str(tmp_path / "r.md")
    rc = sr.record("ripple", path, 2, 30, ".", str(tmp_path / "w"), runner=fake_runner({}))
    text = open(path).read()
    assert rc == 0
    assert "Summary: met: every one of the 16 cases" in text and "MISSED" not in text
    assert "make supply-ripple" in text and "python3 -m funl_meas.search_records ripple" in text
    assert "at commit" in text and "Started" in text and "finished" in text
    assert text.count("| ss_hot | nominal | -30 |") == 8
    # one phase at ff_cold and 1 MHz misses: the record says so, with that group's worst; a miss is no failure
    worst = "ff_cold_-30dBm_1MHz_90deg"
    rc = sr.record("ripple", path, 2, 30, ".", str(tmp_path / "w"), runner=fake_runner({worst: 0.94}))
    text = open(path).read()
    assert rc == 0
    assert f"Summary: MISSED: 1 of 16 cases above the 0.5 dB aim; the worst stored loss is 0.940 dB ({worst})" \
        in text
    assert f"- ff_cold, 1 MHz, 4 phases: worst of 4 0.940 dB ({worst}), MISSED" in text
    assert "- ss_hot, 0.3 MHz, 4 phases: worst of 4 0.100 dB (ss_hot_-30dBm_0.3MHz_0deg), met" in text
    assert "**0.940** MISSED" in text


def test_a_failed_case_is_a_failure(tmp_path):
    path = str(tmp_path / "r.md")
    bad = "ss_hot_-30dBm_0.3MHz_180deg"
    rc = sr.record("ripple", path, 2, 30, ".", str(tmp_path / "w"), runner=fake_runner({}, fail=(bad,)))
    text = open(path).read()
    assert rc == 1
    assert f"Summary: FAILED: 1 of 16 cases did not run ({bad})" in text
    assert "FAILED: signoff sim exit 1" in text
    assert "- ss_hot, 0.3 MHz, 4 phases: worst of 3 0.100 dB (ss_hot_-30dBm_0.3MHz_0deg), met; 1 of 4 cases " \
        "FAILED to run" in text


def test_tone_record_with_seeds_and_a_failed_detcomp(monkeypatch, tmp_path):
    path = str(tmp_path / "t.md")
    seeds = {"ss_hot": [sample(6, 0.59), sample(11, 0.17)], "ff_cold": [sample(6, 0.18), sample(2, 0.06)]}
    monkeypatch.setattr(sr, "detcomp_seeds", lambda corners, n, work, jobs, root: (seeds, ["| ss_hot | row |"]))
    rc = sr.record("tone", path, 8, 30, ".", str(tmp_path / "w"), runner=fake_runner({}))
    text = open(path).read()
    assert rc == 0 and "Summary: met" in text and "| ss_hot | row |" in text
    assert "| ff_cold | seed 2 (+0.06 steps) | -32 | none |" in text
    assert "make tone-tolerance" in text
    assert "- -32 dBm, detcomp seeds: worst of 4 0.100 dB" in text and "- -28 dBm, nominal devices: worst of 4" in text
    # detcomp's samples did not run: no case, a failure, said in the record

    def broken(corners, n, work, jobs, root):
        raise MeasError("detcomp's samples at ss_hot: signoff sim exit 1")
    monkeypatch.setattr(sr, "detcomp_seeds", broken)
    rc = sr.record("tone", path, 8, 30, ".", str(tmp_path / "w"), runner=fake_runner({}))
    text = open(path).read()
    assert rc == 1
    assert "FAILED before the cases ran: detcomp's samples at ss_hot" in text and "Summary: FAILED" in text


def test_main_usage(tmp_path, capsys):
    with pytest.raises(SystemExit):
        sr.main(["bogus", "--record", "x"])
    assert sr.main(["ripple", "--record", str(tmp_path / "x.md"), "--jobs", "0"]) == 1
