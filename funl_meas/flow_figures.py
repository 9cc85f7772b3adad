"""The figures of funl_trim's OpenROAD flow (flow/run.sh): routing violations and slack at both corners.

Reads the flow's detailed-routing metrics (ORFS's LOG_DIR/5_2_route.json, key detailedroute__route__drc_errors:
violations left after the last routing iteration) and the logs of flow/sta.tcl, one a corner, whose last
"flow_sta" line gives that corner's worst setup and hold slack on the routed, extracted block.

Prints "route_violations = N", "setup_slack_ns = S" and "hold_slack_ns = H" (the worst over the corners), or
fails with no figure: a file that is missing or garbled, a corner missing or given twice, no endpoint, a finding
of check_setup (unconstrained endpoint, port without delay, loop), or a slack that is not a finite number.

    python3 -m funl_meas.flow_figures ROUTE_JSON slow=STA_LOG fast=STA_LOG
"""
import json
import math
import re
import sys

from funl_meas.ngdata import MeasError, read_text

ROUTE_KEY = "detailedroute__route__drc_errors"
CORNERS = ("slow", "fast")
# OpenSTA gives a slack of about 1e30 where no path is constrained: anything this large is no figure.
SLACK_LIMIT_NS = 1e6

_NUM = r"(-?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
_STA_LINE = re.compile(
    r"^flow_sta corner=(\S+) setup_slack_ns=" + _NUM + r" hold_slack_ns=" + _NUM
    + r" endpoints=(\d+) check_issues=(\d+)\s*$")


def route_violations(path):
    """Violations left after detailed routing, from the flow's metrics of step 5_2_route."""
    try:
        data = json.loads(read_text(path, encoding="utf-8"))
    except json.JSONDecodeError as e:
        raise MeasError(f"{path}: not JSON ({e.msg})") from None
    if not isinstance(data, dict) or ROUTE_KEY not in data:
        raise MeasError(f"{path}: no {ROUTE_KEY}")
    n = data[ROUTE_KEY]
    if isinstance(n, bool) or not isinstance(n, int) or n < 0:
        raise MeasError(f"{path}: {ROUTE_KEY} is {n!r}, not a count")
    return n


def sta_slacks(path):
    """(corner, setup_ns, hold_ns) from the last flow_sta line of a flow/sta.tcl log."""
    lines = [ln for ln in read_text(path, encoding="utf-8").splitlines() if ln.startswith("flow_sta")]
    if not lines:
        raise MeasError(f"{path}: no flow_sta line")
    m = _STA_LINE.match(lines[-1])
    if not m:
        raise MeasError(f"{path}: unparsed line: {lines[-1]!r}")
    corner, setup, hold, endpoints, issues = m.group(1), float(m.group(2)), float(m.group(3)), \
        int(m.group(4)), int(m.group(5))
    if endpoints == 0:
        raise MeasError(f"{path}: no timing endpoint")
    if issues != 0:
        raise MeasError(f"{path}: check_setup found {issues} problem(s): see the log")
    for name, v in (("setup", setup), ("hold", hold)):
        if not math.isfinite(v) or abs(v) > SLACK_LIMIT_NS:
            raise MeasError(f"{path}: {name} slack {v} is no figure (nothing constrained?)")
    return corner, setup, hold


def figures(route_json, sta_logs):
    """sta_logs: {corner: log path} for exactly the corners in CORNERS. Returns the three figures."""
    if sorted(sta_logs) != sorted(CORNERS):
        raise MeasError(f"corners {sorted(sta_logs)}, expected {list(CORNERS)}")
    setups, holds = [], []
    for corner in CORNERS:
        got, setup, hold = sta_slacks(sta_logs[corner])
        if got != corner:
            raise MeasError(f"{sta_logs[corner]}: corner {got}, expected {corner}")
        setups.append(setup)
        holds.append(hold)
    return {"route_violations": route_violations(route_json),
            "setup_slack_ns": min(setups),
            "hold_slack_ns": min(holds)}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if len(argv) < 2:
            raise MeasError("usage: flow_figures ROUTE_JSON CORNER=STA_LOG ...")
        logs = {}
        for arg in argv[1:]:
            corner, sep, path = arg.partition("=")
            if not sep or not corner or not path or corner in logs:
                raise MeasError(f"bad or repeated corner argument {arg!r}")
            logs[corner] = path
        figs = figures(argv[0], logs)
    except MeasError as e:
        print(f"flow_figures: {e}", file=sys.stderr)
        return 1
    print(f"route_violations = {figs['route_violations']}")
    print(f"setup_slack_ns = {figs['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figs['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
