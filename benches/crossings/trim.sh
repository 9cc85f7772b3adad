# The trim bench for the crossings: funl_meas.trim_bench run unchanged from the snapshot build/crossings/root
# (benches/crossings/gen.py), so that its decks' ROOT is that folder: they include the coil copy of
# spice/funl_analog.spice and the snapshot's benches and d_cosim library, and python3 -m takes the snapshot's
# funl_meas. signoff starts this from the project root. Arguments go through to funl_meas.trim_bench.
# The trim bench wants its header to end with `.temp T` and `.param vdd=V`; a crossing corner's own parameter
# (coil_k) comes after them, so a copy of the header with such lines moved in front of `.temp` is handed on
# (the same lines in another order).
set -e
h="$SIGNOFF_DIR/header_crossings.spice"
awk '/^\.temp /{t = NR} {line[NR] = $0} END {
  for (i = 1; i <= NR; i++) if (i < t || !(line[i] ~ /^\.param / && line[i] !~ /^\.param vdd=/)) {
    if (i == t) for (j = t + 1; j <= NR; j++) if (line[j] ~ /^\.param / && line[j] !~ /^\.param vdd=/) print line[j]
    print line[i] } }' "$SIGNOFF_HEADER" > "$h"
export SIGNOFF_HEADER="$h"
cd build/crossings/root
exec python3 -m funl_meas.trim_bench "$@"
