#!/bin/bash
# benches/logic/run.sh: the logic bench (signoff's command bench "logic", no corners). From the project root:
#   1. builds benches/logic/tb_logic.sv with rtl/funl_trim.sv and the model model/funl_model.sv (verilator
#      --binary) and the Icarus reset test tests/rtl/tb_reset.sv, from the sources every time, in
#      $SIGNOFF_DIR/logic (build/logic when SIGNOFF_DIR is unset);
#   2. runs both; each prints "PASS ..."/"FAIL ..." per case and "RESULT bench cases=N failed=M";
#   3. prints the totals "cases = N" and "failures = M".
# A failed build, a run that crashes (an exit other than 0, or 1 with failed cases) or a missing RESULT line
# exits non-zero with no figure.
set -u
out="${SIGNOFF_DIR:-build}/logic"
mkdir -p "$out" || exit 2
out=$(cd "$out" && pwd)
export TMPDIR=/tmp

for f in model/funl_model.sv model/params_tt.txt rtl/funl_trim.sv benches/logic/tb_logic.sv \
         tests/rtl/trim_env.sv tests/rtl/tb_reset.sv; do
  [ -f "$f" ] || { echo "logic: no $f (run from the project root)"; exit 2; }
done

rm -rf "$out/obj" "$out/tb_reset.vvp" "$out"/*.log
if ! verilator --binary --timing -j 2 --timescale 1ns/1ps -Wno-fatal --top-module tb_logic -o tb_logic \
     --Mdir "$out/obj" model/funl_model.sv rtl/funl_trim.sv benches/logic/tb_logic.sv > "$out/build_tb_logic.log" 2>&1 \
   || [ ! -x "$out/obj/tb_logic" ]; then
  tail -30 "$out/build_tb_logic.log"; echo "logic: the Verilator build failed ($out/build_tb_logic.log)"; exit 2
fi
if ! iverilog -g2012 -Wall -Wno-timescale -o "$out/tb_reset.vvp" tests/rtl/trim_env.sv tests/rtl/tb_reset.sv \
     rtl/funl_trim.sv > "$out/build_tb_reset.log" 2>&1; then
  cat "$out/build_tb_reset.log"; echo "logic: the Icarus build failed"; exit 2
fi

# run NAME COMMAND...: runs one bench into $out/NAME.log and adds its RESULT to the totals.
cases=0; failures=0
run() {
  local name=$1; shift
  "$@" > "$out/$name.log" 2>&1 < /dev/null
  local rc=$? line n m
  grep -E '^(FAIL|MON) ' "$out/$name.log" | head -40
  line=$(grep "^RESULT $name " "$out/$name.log" | tail -1)
  n=$(echo "$line" | sed -n 's/^RESULT [a-z_]* cases=\([0-9][0-9]*\) failed=\([0-9][0-9]*\)$/\1/p')
  m=$(echo "$line" | sed -n 's/^RESULT [a-z_]* cases=\([0-9][0-9]*\) failed=\([0-9][0-9]*\)$/\2/p')
  if [ -z "$n" ] || [ -z "$m" ] || [ "$n" -eq 0 ]; then
    tail -20 "$out/$name.log"; echo "logic: $name gave no RESULT line (exit $rc, $out/$name.log)"; exit 2
  fi
  if [ $rc -ne 0 ] && ! { [ $rc -eq 1 ] && [ "$m" -gt 0 ]; }; then
    tail -20 "$out/$name.log"; echo "logic: $name exited $rc with $m failed ($out/$name.log)"; exit 2
  fi
  echo "$line"
  cases=$((cases + n)); failures=$((failures + m))
}
run tb_logic "$out/obj/tb_logic"
run tb_reset vvp -n "$out/tb_reset.vvp"
echo "cases = $cases"
echo "failures = $failures"
