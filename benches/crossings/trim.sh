# The trim bench for the crossings: funl_meas.trim_bench run unchanged from build/crossings/root, so that its
# decks' ROOT is that folder and they include the coil copy of spice/funl_analog.spice (benches/crossings/gen.py);
# benches/ and build/cosim there are links to the project's. signoff starts this from the project root.
# Arguments go through to funl_meas.trim_bench.
root=$(pwd)
cd build/crossings/root || exit 1
PYTHONPATH="$root${PYTHONPATH:+:$PYTHONPATH}" exec python3 -m funl_meas.trim_bench "$@"
