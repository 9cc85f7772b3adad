"""Merge the parallel fingers of a Magic extraction into one multi-finger device each (hand-written).

python3 layout/merge_fingers.py IN.spice OUT.spice

Magic extracts every finger of a kit transistor as a device of its own (M1's 48 fingers are 48 BSIM4 instances),
which makes the whole-circuit transients three times slower than the schematic. Fingers of one transistor share
model, gate, body, length and width, and join the same two diffusion nets (in either order): each such group
becomes one device with w the sum of the widths, nf the count, and ad/as/pd/ps the sums of the areas and
perimeters that the fingers put on each of the two nets, which is what the kit's model takes for a multi-finger
device. The kit's model finds no bin for an instance wider than about 1000 um in all (funl_clamp's MCL, 2.56 mm), so
a group wider than WMAX becomes k to 2k instances, k = ceil(width / WMAX), written as one device with m when the
fingers divide evenly among them (else k devices of nearly equal counts), each with its share of the areas and
perimeters. A kit diode (sky130_fd_pr__diode_*) gets rs_int=0: the kit's diode subcircuits put a series resistance
of 981 pohm (rs_int) in the diode model, which ngspice builds as an internal node behind a conductance of 1e9 S
and more; at an HBM strike's ampere (benches/blocks/hbm_strike.sp) the time step collapsed on one of funl_esd's
diodes. The kit's own ESD diode subcircuits (sky130_fd_pr__diode_pw2nd_05v5_esd) pass rs_int = 0 the same way;
1 nohm left out moves no figure. Everything else (capacitors, resistors, parasitic capacitances, comments) passes
through unchanged. A line that it cannot read fails the run.
"""
import math
import re
import sys

MOS = re.compile(r"sky130_fd_pr__[np]fet_")
DIODE = re.compile(r"^sky130_fd_pr__diode_")
# the widest instance (um, all fingers) that the kit's model bins take: 1000 um simulated, 1020 um did not
WMAX = 1000.0


class MergeError(Exception):
    pass


def _params(tokens, line):
    p = {}
    for t in tokens:
        if "=" not in t:
            raise MergeError(f"not a parameter: {t!r} in: {line}")
        k, v = t.split("=", 1)
        try:
            p[k.lower()] = float(v)
        except ValueError:
            raise MergeError(f"not a number: {t!r} in: {line}") from None
    return p


def _join_continuations(lines):
    out = []
    for ln in lines:
        if ln.startswith("+") and out:
            out[-1] += " " + ln[1:].strip()
        else:
            out.append(ln.rstrip("\n"))
    return out


def merge(text):
    """The merged netlist text, and (devices in, devices out) for the transistors."""
    lines = _join_continuations(text.splitlines())
    if not any(ln.lower().startswith(".subckt") for ln in lines):
        raise MergeError("no .subckt in the netlist")
    groups = {}
    order = []
    out = []
    n_in = 0
    for ln in lines:
        tok = ln.split()
        if tok and tok[0][0] in "Xx" and len(tok) > 5 and MOS.search(tok[5]):
            d, g, s, b, model = tok[1:6]
            p = _params(tok[6:], ln)
            for k in ("w", "l", "ad", "as", "pd", "ps"):
                if k not in p:
                    raise MergeError(f"no {k} in: {ln}")
            if p.get("nf", 1) != 1 or p.get("mult", 1) != 1 or p.get("m", 1) != 1:
                raise MergeError(f"a device with nf or m already set: {ln}")
            n_in += 1
            a, c = sorted((d, s))
            key = (model, g, b, a, c, p["w"], p["l"])
            if key not in groups:
                groups[key] = {"name": tok[0], "n": 0, "area": {a: 0.0, c: 0.0}, "perim": {a: 0.0, c: 0.0}}
                order.append(key)
                out.append(key)
            gr = groups[key]
            gr["n"] += 1
            if a == c:   # a finger shorted on itself (a dummy): both sides on one net
                gr["area"][a] += p["ad"] + p["as"]
                gr["perim"][a] += p["pd"] + p["ps"]
            else:
                gr["area"][d] += p["ad"]
                gr["area"][s] += p["as"]
                gr["perim"][d] += p["pd"]
                gr["perim"][s] += p["ps"]
        elif tok and tok[0][0] in "Xx" and len(tok) > 3 and DIODE.search(tok[3]):
            if any(t.lower().startswith("rs_int=") for t in tok[4:]):
                raise MergeError(f"a diode with rs_int already set: {ln}")
            _params(tok[4:], ln)
            out.append(ln + " rs_int=0")
        else:
            out.append(ln)
    text_out = []
    for item in out:
        if isinstance(item, tuple):
            model, g, b, a, c, w, l = item
            gr = groups[item]
            n = gr["n"]
            if a == c:
                ad = as_ = gr["area"][a] / 2
                pd = ps = gr["perim"][a] / 2
            else:
                ad, as_, pd, ps = gr["area"][a], gr["area"][c], gr["perim"][a], gr["perim"][c]
            k = max(1, math.ceil(w * n / WMAX - 1e-9))
            # the fewest equal instances (up to twice k) whose finger count divides n; else k uneven devices
            even = next((j for j in range(k, 2 * k + 1) if n % j == 0), None)
            if k == 1:
                parts = [(gr["name"], n, 1)]
            elif even:
                parts = [(gr["name"], n // even, even)]
            else:
                parts = [(f"{gr['name']}_{j}", n // k + (1 if j < n % k else 0), 1) for j in range(k)]
            for name, nj, m in parts:
                f = nj * m / n
                mm = f" m={m}" if m > 1 else ""
                text_out.append(f"{name} {a} {g} {c} {b} {model} w={w * nj:.6g} l={l:.6g} nf={nj} "
                                f"ad={ad * f / m:.6g} as={as_ * f / m:.6g} pd={pd * f / m:.6g} "
                                f"ps={ps * f / m:.6g}{mm}")
        else:
            text_out.append(item)
    return "\n".join(text_out) + "\n", n_in, len(order)


def main(argv):
    if len(argv) != 3:
        print("usage: merge_fingers.py IN.spice OUT.spice", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as f:
            text, n_in, n_out = merge(f.read())
    except (OSError, MergeError) as e:
        print(f"merge_fingers: {argv[1]}: {e}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as f:
        f.write(text)
    print(f"merge_fingers: {argv[1]}: {n_in} transistor fingers into {n_out} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
