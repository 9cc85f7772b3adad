# The trim bench for the crossings: funl_meas.trim_bench run unchanged from the snapshot build/crossings/root
# (benches/crossings/gen.py), so that its decks' ROOT is that folder: they include the coil copy of
# spice/funl_analog.spice and the snapshot's benches and d_cosim library, and python3 -m takes the snapshot's
# funl_meas. signoff starts this from the project root. Arguments go through to funl_meas.trim_bench.
set -e
cd build/crossings/root
exec python3 -m funl_meas.trim_bench "$@"
