"""Post script of the nf bench: python3 -m funl_meas.nf_post (from the project root).

Reads in $SIGNOFF_DIR nf.dat (wrdata of the real vectors inoise_spectrum, onoise_spectrum from .noise, inoise
referred to the source EMF) and nf_code.dat (one line, the code the deck chose). The deck makes the 50 ohm source
resistor and the load noiseless (noisy=0), so inoise holds only the circuit's own noise at the corner's
temperature, and the source's own contribution is 4 k T0 Rs with T0 = 290 K whatever that temperature:
nf_db = 10log10(1 + inoise^2 / (4 k 290 K 50 ohm)) at 1.2276 GHz (the point within 1 kHz). nf4.dat holds the
same at tank code 4 (the stored code before any trim): nf_code4_db. nf_all0.dat .. nf_all7.dat hold it at every
code: nf_max_db, the worst of the eight, and nf_max_code (the low-power mode's row: the normal mode's stored
code is one of the eight).
(An instance temp= on a resistor does not give 290 K noise in ngspice 45: Funl design notes, "Benches and
measurement".)
It prints nothing and exits 1 if a file is missing, short or garbled.
"""
import os
import sys

from .ngdata import MeasError, read_code, read_wrdata
from .noise import nf_db_from_added_inoise
from .sp_post import F0, run_dir
from .sparams import index_at

RS = 50.0


def nf_figures(folder):
    f, (inoise, onoise) = read_wrdata(os.path.join(folder, "nf.dat"), 2, cplx=False)
    i = index_at(f, F0)
    read_code(os.path.join(folder, "nf_code.dat"))  # the deck must say which code it measured
    f4, (inoise4, _) = read_wrdata(os.path.join(folder, "nf4.dat"), 2, cplx=False)
    i4 = index_at(f4, F0)
    every = []
    for k in range(8):
        fk, (inoise_k, _) = read_wrdata(os.path.join(folder, f"nf_all{k}.dat"), 2, cplx=False)
        every.append(float(nf_db_from_added_inoise(inoise_k[index_at(fk, F0)], RS)))
    worst = max(range(8), key=lambda k: every[k])
    return [("nf_db", float(nf_db_from_added_inoise(inoise[i], RS))),
            ("nf_code4_db", float(nf_db_from_added_inoise(inoise4[i4], RS))),
            ("nf_max_db", every[worst]), ("nf_max_code", worst)]


def main():
    try:
        figs = nf_figures(run_dir())
    except MeasError as e:
        print(f"nf_post: {e}", file=sys.stderr)
        return 1
    for name, v in figs:
        print(f"{name} = {v}" if isinstance(v, int) else f"{name} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
