"""Tests of the flow's figures (funl_meas.flow_figures): known reports, both orders of each worst, missing or
garbled input."""
import json

import pytest

from funl_meas import flow_figures as ff
from funl_meas.ngdata import MeasError


def route_json(tmp_path, value=0, key=ff.ROUTE_KEY):
    p = tmp_path / "5_2_route.json"
    # the flow also records each iteration's count: only the final key is the figure
    p.write_text(json.dumps({f"{ff.ROUTE_KEY}__iter:0": 16, f"{ff.ROUTE_KEY}__iter:1": 1, key: value}))
    return p


def sta_log(tmp_path, corner, setup, hold, endpoints=54, issues=0, name=None):
    p = tmp_path / (name or f"sta_{corner}.log")
    p.write_text("---- setup\nStartpoint: x\n  3.343 slack (MET)\n"
                 f"flow_sta corner={corner} setup_slack_ns={setup:.4f} hold_slack_ns={hold:.4f} "
                 f"endpoints={endpoints} check_issues={issues}\n")
    return p


def logs(tmp_path, slow, fast):
    return {"slow": sta_log(tmp_path, "slow", *slow), "fast": sta_log(tmp_path, "fast", *fast)}


def test_known_reports(tmp_path):
    figs = ff.figures(route_json(tmp_path, 0), logs(tmp_path, (3.3433, 0.5895), (3.7607, 0.1129)))
    assert figs == {"route_violations": 0, "setup_slack_ns": 3.3433, "hold_slack_ns": 0.1129}


def test_violations_counted(tmp_path):
    assert ff.route_violations(route_json(tmp_path, 7)) == 7


@pytest.mark.parametrize("slow,fast", [((1.0, 0.3), (2.0, 0.2)), ((2.0, 0.2), (1.0, 0.3))])
def test_worst_in_both_orders(tmp_path, slow, fast):
    figs = ff.figures(route_json(tmp_path), logs(tmp_path, slow, fast))
    assert figs["setup_slack_ns"] == 1.0 and figs["hold_slack_ns"] == 0.2


def test_negative_slack_kept_with_sign(tmp_path):
    figs = ff.figures(route_json(tmp_path), logs(tmp_path, (-0.5, 0.1), (0.4, -0.05)))
    assert figs["setup_slack_ns"] == -0.5 and figs["hold_slack_ns"] == -0.05


def test_main_prints_figures(tmp_path, capsys):
    l = logs(tmp_path, (3.0, 0.5), (4.0, 0.25))
    assert ff.main([str(route_json(tmp_path, 2)), f"slow={l['slow']}", f"fast={l['fast']}"]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "route_violations = 2", "setup_slack_ns = 3.0000", "hold_slack_ns = 0.2500"]


@pytest.mark.parametrize("text", ["", "{not json", "[1, 2]", json.dumps({"other": 0}),
                                  json.dumps({ff.ROUTE_KEY: "0"}), json.dumps({ff.ROUTE_KEY: -1}),
                                  json.dumps({ff.ROUTE_KEY: 1.5}), json.dumps({ff.ROUTE_KEY: None})])
def test_garbled_route_metrics_fail(tmp_path, text):
    p = tmp_path / "5_2_route.json"
    p.write_text(text)
    with pytest.raises(MeasError):
        ff.route_violations(p)


def test_missing_files_fail(tmp_path):
    with pytest.raises(MeasError):
        ff.route_violations(tmp_path / "none.json")
    with pytest.raises(MeasError):
        ff.figures(route_json(tmp_path), {"slow": tmp_path / "none.log",
                                          "fast": sta_log(tmp_path, "fast", 1.0, 0.1)})


@pytest.mark.parametrize("line", [
    "",                                                               # no flow_sta line
    "flow_sta corner=slow setup_slack_ns=abc hold_slack_ns=0.1 endpoints=54 check_issues=0",
    "flow_sta corner=slow setup_slack_ns=1.0 endpoints=54 check_issues=0",
    "flow_sta corner=slow setup_slack_ns=1.0 hold_slack_ns=0.1 endpoints=54 check_issues=0 extra",
    "flow_sta corner=slow setup_slack_ns=1.0 hold_slack_ns=0.1 endpoints=0 check_issues=0",
    "flow_sta corner=slow setup_slack_ns=1.0 hold_slack_ns=0.1 endpoints=54 check_issues=3",
    "flow_sta corner=slow setup_slack_ns=1e30 hold_slack_ns=0.1 endpoints=54 check_issues=0",
    "flow_sta corner=slow setup_slack_ns=inf hold_slack_ns=0.1 endpoints=54 check_issues=0",
])
def test_garbled_sta_log_fails(tmp_path, line):
    p = tmp_path / "sta_slow.log"
    p.write_text("some report\n" + line + "\n")
    with pytest.raises(MeasError):
        ff.sta_slacks(p)


def test_corner_mixup_fails(tmp_path):
    both_slow = {"slow": sta_log(tmp_path, "slow", 1.0, 0.1),
                 "fast": sta_log(tmp_path, "slow", 2.0, 0.2, name="other.log")}
    with pytest.raises(MeasError):
        ff.figures(route_json(tmp_path), both_slow)
    with pytest.raises(MeasError):
        ff.figures(route_json(tmp_path), {"slow": sta_log(tmp_path, "slow", 1.0, 0.1)})


def test_main_fails_with_no_figure(tmp_path, capsys):
    l = logs(tmp_path, (3.0, 0.5), (4.0, 0.25))
    assert ff.main([str(tmp_path / "none.json"), f"slow={l['slow']}", f"fast={l['fast']}"]) == 1
    assert ff.main([str(route_json(tmp_path)), f"slow={l['slow']}", f"slow={l['fast']}"]) == 1
    assert capsys.readouterr().out == ""
