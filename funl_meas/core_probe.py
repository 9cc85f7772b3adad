"""M1's drain-current probe for the compression record's deck (benches/records/p1db_tran.sp), run by the deck's
own control block: python3 -m funl_meas.core_probe CELLS HIER OUT.

Reads the cells as filled into the deck (CELLS: the run folder's cells.spice, where funl_core is the merged
extracted netlist, or the schematic's with --schematic), finds M1 in funl_core by its nodes: the one
sky130_fd_pr__nfet_01v8 whose gate is G and whose drain and source are N1 and S, in either order (the extraction
orders a symmetric device's drain and source as it likes: today's merged netlist has M1 as "X4 S G n1 VSSI").
Instance names come from the extraction, so none is written here. It fails, writing nothing, when funl_core is
not there or is there twice, or when not exactly one device matches.

Writes OUT, an ngspice script for the deck's `source` (a title and a control block), which sets the variable
m1_id to the vector of that instance's drain current under HIER (funl_core's instance path in the deck, e.g.
xdut.xcore): @m.HIER.INST.msky130_fd_pr__nfet_01v8[id], the kit's nfet being a subcircuit around one BSIM4
device of that name. ngspice's BSIM4 gives [id] in the device's conducting sense: positive from whichever of drain
and source is higher to the other, whatever the netlist's order; p1db_post turns it into the current into N1 with
the sign of V(N1) - V(S).
"""
import os
import re
import sys

from .ngdata import MeasError, read_text

SUBCKT = "funl_core"
MODEL = "sky130_fd_pr__nfet_01v8"
GATE = "g"
DRAIN_SOURCE = {"n1", "s"}
KIT_DEVICE = "msky130_fd_pr__nfet_01v8"   # the BSIM4 device inside the kit's subcircuit MODEL


def _cards(text):
    """The netlist's lines with continuations joined and comments dropped, each as (line number, text)."""
    cards = []
    for n, raw in enumerate(text.splitlines(), 1):
        line = raw.split("$ ", 1)[0].rstrip() if "$ " in raw else raw.rstrip()
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            if not cards:
                raise MeasError(f"line {n}: a continuation with no line before it")
            cards[-1] = (cards[-1][0], cards[-1][1] + " " + s[1:].strip())
        else:
            cards.append((n, s))
    return cards


def subckt_body(text, name=SUBCKT):
    """The cards of the one .subckt NAME ... .ends in text (names compare without case)."""
    cards = _cards(text)
    starts = [i for i, (_, c) in enumerate(cards)
              if c.split()[0].lower() == ".subckt" and len(c.split()) > 1 and c.split()[1].lower() == name]
    if len(starts) != 1:
        raise MeasError(f"{len(starts)} definitions of {name}, one expected")
    body = []
    for n, c in cards[starts[0] + 1:]:
        w = c.split()[0].lower()
        if w == ".ends":
            return body
        if w == ".subckt":
            raise MeasError(f"line {n}: a .subckt inside {name}")
        body.append((n, c))
    raise MeasError(f"{name} has no .ends")


def find_m1(text):
    """(instance name as written, netlist drain node, netlist source node) of M1 in funl_core."""
    found = []
    for n, c in subckt_body(text):
        tok = c.split()
        if tok[0][0].lower() != "x":
            continue
        pos = []
        for t in tok[1:]:
            if "=" in t or t.lower() == "params:":
                break
            pos.append(t)
        if len(pos) < 2 or pos[-1].lower() != MODEL:
            continue
        if len(pos) != 5:
            raise MeasError(f"line {n}: {MODEL} with {len(pos) - 1} nodes, four expected")
        d, g, s, _b = (x.lower() for x in pos[:4])
        if g == GATE and {d, s} == DRAIN_SOURCE:
            for t in tok[len(pos) + 1:]:
                m = re.match(r"(m|mult)=(.*)$", t, re.I)
                if m and m.group(2).strip("'{}\"") not in ("1", "1.0"):
                    raise MeasError(f"line {n}: {tok[0]} has {t}; [id] would be one of its copies")
            found.append((tok[0], pos[0], pos[2]))
    if len(found) != 1:
        names = ", ".join(f[0] for f in found) or "none"
        raise MeasError(f"{len(found)} devices {MODEL} with gate G and drain and source N1 and S in {SUBCKT} "
                        f"({names}), one expected")
    return found[0]


def id_vector(inst, hier):
    """The ngspice vector of the instance's drain current, the instance under the path hier (e.g. xdut.xcore)."""
    if not re.fullmatch(r"[A-Za-z_][\w]*(\.[A-Za-z_][\w]*)*", hier):
        raise MeasError(f"'{hier}' is not an instance path")
    return f"@m.{hier.lower()}.{inst.lower()}.{KIT_DEVICE}[id]"


def script(inst, d, s, hier, cells):
    """The ngspice script that sets m1_id."""
    return (f"* M1's drain-current probe, written by funl_meas.core_probe from {cells}: {inst} {d} G {s} "
            f"({MODEL} in {SUBCKT})\n"
            ".control\n"
            f"set m1_id = \"{id_vector(inst, hier)}\"\n"
            ".endc\n")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if len(argv) != 3:
            raise MeasError("usage: python3 -m funl_meas.core_probe CELLS HIER OUT")
        cells, hier, out = argv
        if os.path.exists(out):
            os.remove(out)      # a script left from before must not stand in for this run's
        text = read_text(cells, encoding="utf-8")
        inst, d, s = find_m1(text)
        body = script(inst, d, s, hier, cells)
        with open(out, "w") as f:
            f.write(body)
        print(f"core_probe: M1 is {inst} ({d} G {s}): {id_vector(inst, hier)}")
    except MeasError as e:
        print(f"core_probe: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
