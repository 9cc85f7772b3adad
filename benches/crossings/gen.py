"""Write what the crossings run needs, under build/crossings/ (run from the project root by mk/crossings.mk).

  build/crossings/root/                        a snapshot: copies of spice/, benches/, funl_meas/, the cells'
                                               netlists and layouts and build/cosim, links to the rest; in it,
                                               spice/funl_analog.spice has Ld's and Ls's loss resistors (the
                                               lines rld and rls) multiplied by {coil_k}. The trim bench runs
                                               there (benches/crossings/trim.sh), the posts too
  build/crossings/benches/NAME.sp              each deck bench of signoff/funl.toml, its $ROOT/ paths pointed
                                               into the snapshot
  build/crossings/blocks/NAME.sp               benches/blocks/{det_levels,sh_track,cmp_speed}.sp without the
                                               lines that include build/dev's header, kit cells, xschem cells;
                                               in det_levels and sh_track the tone's amp is {amp} (signoff sim --at)
  build/crossings/crossings.toml               benches/crossings/crossings.toml, then funl.toml's [library],
                                               [[cell]] (schematics and layouts from the snapshot), [[bench]] and its
                                               [[spec]] rows with no `at`
Exits 1, naming the cause, when a file it edits is not as expected (so a changed source cannot pass unscaled).
"""
import os
import re
import shutil
import sys
import tomllib

OUT = "build/crossings"
SNAP = OUT + "/root"
COIL_LINES = ("rld", "rls")
ANALOG = "$ROOT/spice/funl_analog.spice"
BLOCKS = ("det_levels", "sh_track", "cmp_speed")
AMP_BLOCKS = ("det_levels", "sh_track")
TRIM_COMMAND = "python3 -m funl_meas.trim_bench"
# command benches that the record never runs (the logic bench, the flow and the model bench hold no coil of the
# snapshot's): copied as they stand, so that the locked rows on their figures still read in the configuration;
# main() fails if benches/crossings/run.py names one of them
NOT_RUN = ("logic", "flow", "model")
DROP_INCLUDE = re.compile(r"^\.include\s+\S*(build/dev/|sky130_fd_sc_hd\.spice|build/xschem/)", re.I)


class GenError(Exception):
    pass


def run_benches():
    """Every bench name that benches/crossings/run.py runs, at a crossing or at a locked corner."""
    import importlib.util
    spec = importlib.util.spec_from_file_location("crossings_run", os.path.join(os.path.dirname(__file__), "run.py"))
    run = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(run)
    return {n for names in run.BENCHES.values() for n in names} | set(run.REF_BENCHES)


def scale_coils(text):
    """Multiply the value of each loss resistor in COIL_LINES by {coil_k}; each must appear exactly once."""
    out, seen = [], []
    for line in text.splitlines():
        tok = line.split()
        if tok and tok[0].lower() in COIL_LINES:
            if len(tok) < 4 or not re.fullmatch(r"[0-9.]+(e-?[0-9]+)?", tok[3], re.I):
                raise GenError(f"funl_analog.spice: cannot read the value of '{line.strip()}'")
            tok[3] = "{" + tok[3] + "*coil_k}"
            line = " ".join(tok)
            seen.append(tok[0].lower())
        out.append(line)
    if sorted(seen) != sorted(COIL_LINES):
        raise GenError(f"funl_analog.spice: expected one each of {COIL_LINES}, found {seen}")
    return "\n".join(out) + "\n"


def toml_value(v):
    if isinstance(v, bool):
        return "true" if v else "false"
    if isinstance(v, (int, float)):
        return repr(v)
    if isinstance(v, str):
        return '"' + v.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(v, list):
        return "[" + ", ".join(toml_value(x) for x in v) + "]"
    if isinstance(v, dict):
        return "{" + ", ".join(f"{k} = {toml_value(x)}" for k, x in v.items()) + "}"
    raise GenError(f"cannot write {v!r} as TOML")


def table(header, entries):
    return [header] + [f"{k} = {toml_value(v)}" for k, v in entries.items()] + [""]


def main():
    with open("signoff/funl.toml", "rb") as f:
        funl = tomllib.load(f)
    with open("benches/crossings/crossings.toml") as f:
        own = f.read()
    tomllib.loads(own)

    # the snapshot root, rebuilt each time (rmtree removes links, never what they point at): copies of the
    # sources that the runs read (spice/, benches/, funl_meas/, the cells' netlists, the d_cosim library), so
    # that a run stays one circuit while the tree is edited; every other top-level entry is a link
    shutil.rmtree(SNAP, ignore_errors=True)
    os.makedirs(f"{SNAP}/build", exist_ok=True)
    for d in ("benches", "blocks"):
        os.makedirs(f"{OUT}/{d}", exist_ok=True)
    for d in ("spice", "benches", "funl_meas"):
        shutil.copytree(d, f"{SNAP}/{d}", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree("build/cosim", f"{SNAP}/build/cosim", ignore=shutil.ignore_patterns("vlnggen"))
    for e in os.listdir("."):
        if e not in ("spice", "benches", "funl_meas", "build", ".git"):
            os.symlink(f"../../../{e}", f"{SNAP}/{e}")
    with open("spice/funl_analog.spice") as f:
        scaled = scale_coils(f.read())
    with open(f"{SNAP}/spice/funl_analog.spice", "w") as f:
        f.write("* A scaled copy for the crossings (benches/crossings/gen.py): Ld's and Ls's loss resistors times "
                "coil_k. Not the product.\n" + scaled)

    lines = ["# Written by benches/crossings/gen.py (make crossings); do not edit: edit",
             "# benches/crossings/crossings.toml or signoff/funl.toml.", own,
             "# ---- copied from signoff/funl.toml ----", ""]
    lines += table("[library]", funl["library"])
    for cell in funl.get("cell", []):
        c = dict(cell)
        for key in ("schematic", "layout"):
            if c.get(key, "").startswith("build/"):
                os.makedirs(os.path.dirname(f"{SNAP}/{c[key]}"), exist_ok=True)
                shutil.copy(c[key], f"{SNAP}/{c[key]}")
                c[key] = f"{SNAP}/{c[key]}"
        lines += table("[[cell]]", c)
    for bench in funl.get("bench", []):
        b = dict(bench)
        if "deck" in b:
            with open(b["deck"]) as f:
                deck = f.read()
            if deck.count(ANALOG) != 1:
                raise GenError(f"{b['deck']}: expected one .include of {ANALOG}, found {deck.count(ANALOG)}")
            copy = f"{OUT}/benches/{b['name']}.sp"
            with open(copy, "w") as f:
                f.write(deck.replace("$ROOT/", f"$ROOT/{SNAP}/"))
            b["deck"] = copy
            if b.get("post", "").startswith("python3 -m funl_meas."):
                b["post"] = f"cd {SNAP} && {b['post']}"
        elif b.get("command", "").split()[:3] == TRIM_COMMAND.split():
            # its arguments, if any, go through to funl_meas.trim_bench
            b["command"] = " ".join(["sh benches/crossings/trim.sh"] + b["command"].split()[3:])
        elif b["name"] in NOT_RUN:
            if b["name"] in run_benches():
                raise GenError(f"bench {b['name']}: benches/crossings/run.py runs it, but it is not pointed at the "
                               "coil copy")
        else:
            raise GenError(f"bench {b['name']}: no rule to point '{b.get('command')}' at the coil copy")
        lines += table("[[bench]]", b)
    for spec in funl.get("spec", []):
        if "at" not in spec:
            lines += table("[[spec]]", spec)

    for name in BLOCKS:
        with open(f"benches/blocks/{name}.sp") as f:
            src = f.read().splitlines()
        kept = [ln for ln in src if not DROP_INCLUDE.match(ln)]
        if name in AMP_BLOCKS:
            # AMP comes from the crossing (signoff sim --at amp=...): the deck's own value goes, and the tone
            # reads {amp}
            n = len(kept)
            kept = [ln for ln in kept if not re.match(r"^\.param\s+amp\s*=", ln, re.I)]
            tone = [i for i, ln in enumerate(kept) if ln.lower().startswith("btone ")]
            if len(kept) != n - 1 or len(tone) != 1:
                raise GenError(f"benches/blocks/{name}.sp: expected one '.param amp' and one btone line")
            kept[tone[0]] = re.sub(r"\bamp\b", "{amp}", kept[tone[0]])
        left = [ln for ln in kept if ln.lower().startswith(".include")]
        if left or len(kept) == len(src):
            raise GenError(f"benches/blocks/{name}.sp: includes not as expected (left: {left})")
        with open(f"{OUT}/blocks/{name}.sp", "w") as f:
            f.write("\n".join(kept) + "\n")

    text = "\n".join(lines)
    tomllib.loads(text)
    with open(f"{OUT}/crossings.toml", "w") as f:
        f.write(text)
    print(f"gen: wrote {OUT}/crossings.toml and its decks")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (GenError, OSError, KeyError, tomllib.TOMLDecodeError) as e:
        print(f"gen: {e}", file=sys.stderr)
        sys.exit(1)
