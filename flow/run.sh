#!/usr/bin/env bash
# flow/run.sh: funl_trim (rtl/funl_trim.sv) through the kit's stock OpenROAD flow ($FLOW_HOME, platform sky130hd,
# flow/config.mk and flow/constraint.sdc), then OpenSTA on the routed block at the slow and fast corners
# (flow/sta.tcl). Prints route_violations, setup_slack_ns and hold_slack_ns (funl_meas.flow_figures); exits
# non-zero with no figure when a step fails or a report is missing or unread.
# Everything it writes goes under $SIGNOFF_DIR/orfs when SIGNOFF_DIR is set, else build/flow; $FLOW_HOME is
# only read. Logs: flow.log (the flow), sta_slow.log and sta_fast.log; HOME is $out/home while it runs.
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
: "${FLOW_HOME:?FLOW_HOME is not set}" "${PDK_ROOT:?PDK_ROOT is not set}"
if [ -n "${SIGNOFF_DIR:-}" ]; then out=$(realpath -m "$SIGNOFF_DIR/orfs"); else out=$root/build/flow; fi
export TMPDIR=/tmp  # Yosys's abc hangs under a long TMPDIR
# Yosys keeps a command history and KLayout its settings under HOME (under / when HOME is empty): give them a
# folder of the run's own.
export HOME=$out/home

rm -rf "$out"
mkdir -p "$out" "$HOME"
cd "$out"  # the flow's tools write stray files into their working folder

start=$(date +%s)
if ! make -f "$FLOW_HOME/Makefile" FLOW_HOME="$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$out" FLOW_VARIANT=base NUM_CORES=2 finish > flow.log 2>&1 < /dev/null; then
  tail -30 flow.log >&2
  echo "flow/run.sh: the flow failed ($out/flow.log)" >&2
  exit 1
fi
echo "flow/run.sh: flow finished in $(( $(date +%s) - start )) s" >&2

res=$out/results/sky130hd/funl_trim/base
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
# The corners' Liberty views, as in flow/config.mk.
for corner in slow:ss_100C_1v60 fast:ff_n40C_1v95; do
  name=${corner%%:*}
  if ! FLOW_CORNER=$name FLOW_LIB=$lib/sky130_fd_sc_hd__${corner#*:}.lib FLOW_ODB=$res/6_final.odb \
      FLOW_SPEF=$res/6_final.spef FLOW_SDC=$root/flow/constraint.sdc \
      openroad -no_init -no_splash -exit "$root/flow/sta.tcl" > "sta_$name.log" 2>&1 < /dev/null; then
    tail -20 "sta_$name.log" >&2
    echo "flow/run.sh: OpenSTA failed at $name ($out/sta_$name.log)" >&2
    exit 1
  fi
done

cd "$root"
exec "${PYTHON:-python3}" -m funl_meas.flow_figures "$out/logs/sky130hd/funl_trim/base/5_2_route.json" \
  "slow=$out/sta_slow.log" "fast=$out/sta_fast.log"
