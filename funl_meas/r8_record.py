"""Review R8's record (make record-r8): detcomp's mismatch samples at each corner through `signoff sim`, then the
trim bench (funl_meas.trim_bench) on the sample of largest |offset_steps| with that sample's own header and cells;
writes the record, a failure too.

    python3 -m funl_meas.r8_record --record PATH --samples N --corners A,B,... [--jobs J]

Also the pieces other records reuse: header_from_deck (a sample's header and seed from the deck signoff wrote),
detcomp_samples (every sample's figures from a `signoff sim ... detcomp --samples N --out OUT` folder) and
worst_sample.
"""
import math
import os
import re
import subprocess
import sys

from .ngdata import MeasError, read_figures
from .trim_bench import nominal_header, trim

R8_DIR = "build/records/r8"
_SEED = re.compile(r"\.option\s+seed\s*=\s*(\d+)\s*", re.I)


def worst_sample(samples):
    """The sample with the largest |offset_steps| of a list of dicts (corner, seed, offset_steps, ...); on a tie
    the first. Fails on an empty list or a figure that is not finite."""
    if not samples:
        raise MeasError("no detcomp sample to choose from")
    for s in samples:
        x = s.get("offset_steps")
        if not (isinstance(x, float) and math.isfinite(x)):
            raise MeasError(f"sample {s.get('corner')} seed {s.get('seed')}: offset_steps {x!r}")
    return max(samples, key=lambda s: abs(s["offset_steps"]))


def header_from_deck(text):
    """(header, seed) of a deck that signoff wrote for one sample: its lines before `.include cells.spice`,
    which must set the seed once and end with `.temp` and `.param vdd`."""
    lines = text.split("\n")
    end = next((k for k, x in enumerate(lines) if x.strip().lower() == ".include cells.spice"), None)
    if end is None:
        raise MeasError("deck: no `.include cells.spice` line after the header")
    head = "\n".join(lines[:end]) + "\n"
    seeds = [int(m.group(1)) for m in (_SEED.fullmatch(x.strip()) for x in lines[:end]) if m]
    if len(seeds) != 1:
        raise MeasError(f"deck header sets the seed {len(seeds)} times, not once")
    nominal_header(head)                # it must end with .temp and .param vdd
    return head, seeds[0]


def detcomp_samples(out, corner, n):
    """Each of the n samples that `signoff sim ... detcomp --corner C --samples n --out OUT` left in OUT:
    dicts of corner, seed, folder and the figures det_step_mv, offset_mv, offset_steps. Fails unless all n
    are there with their figures."""
    base = os.path.join(out, "spec", "detcomp")
    rows = []
    for k in range(1, n + 1):
        d = os.path.join(base, f"{corner}_sample_{k}")
        try:
            with open(os.path.join(d, "run.sp")) as f:
                _, seed = header_from_deck(f.read())
            with open(os.path.join(d, "run.log")) as f:
                fig = read_figures(f.read(), ["det_step_mv", "offset_mv", "offset_steps"])
        except (OSError, MeasError) as e:
            raise MeasError(f"detcomp {corner} sample {k}: {e}") from None
        rows.append(dict(corner=corner, seed=seed, dir=d, **fig))
    return rows


def _git(*args):
    p = subprocess.run(["git", *args], capture_output=True, text=True)
    return p.stdout.strip() if p.returncode == 0 else "unknown"


def record_r8(path, n, corners, root, jobs=2):
    """Runs detcomp's n samples at each corner (signoff sim, jobs processes), the trim bench on the sample of
    largest |offset_steps|, and writes the record at path, a failure too. Returns 0 when it ran through."""
    import datetime
    start = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    commit = _git("rev-parse", "HEAD")
    dirty = _git("status", "--porcelain", "--untracked-files=no")
    cmd = f"make record-r8 (python3 -m funl_meas.r8_record --record {path} --samples {n} " \
          f"--corners {','.join(corners)} --jobs {jobs})"
    lines = ["# Record R8: the trim bench on the detcomp sample of largest |offset_steps|", "",
             f"Written by `{cmd}`; not edited by hand. Started {start}, at commit {commit}"
             + (" with uncommitted changes in tracked files." if dirty and dirty != "unknown" else "."), "",
             "Review R8 (the tie rule) is shown by the trim search on the mismatch sample whose comparator "
             "offset is the largest against the detector step. detcomp's samples come from `signoff sim "
             f"signoff/funl.toml detcomp --corner C --samples {n}` (signoff's fixed seeds); detcomp measures the "
             "macro's own sample and comparator in place. The trim bench (funl_meas.trim_bench) then runs with "
             "that sample's own header (its process, res/cap, seed and mismatch switch) and cells; both decks "
             "instantiate the macro first, so the seed gives the trim run's comparator the same mismatch draw "
             "(the order of instances is what fixes the draws; no figure of the trim run checks it).", ""]
    rc = 1
    try:
        samples, notes = [], []
        for c in corners:
            out = os.path.join(R8_DIR, f"detcomp_{c}")
            p = subprocess.run(["signoff", "sim", "-j", str(jobs), "signoff/funl.toml", "detcomp", "--corner", c,
                                "--samples", str(n), "--out", out], capture_output=True, text=True)
            os.makedirs(R8_DIR, exist_ok=True)
            with open(os.path.join(R8_DIR, f"detcomp_{c}.log"), "w") as f:
                f.write(p.stdout + p.stderr)
            rows = detcomp_samples(out, c, n)
            xs = [r["offset_steps"] for r in rows]
            notes.append(f"| {c} | {n} | {min(xs):.4g} | {max(xs):.4g} | "
                         f"{max(rows, key=lambda r: abs(r['offset_steps']))['seed']} | {p.returncode} |")
            samples += rows
        w = worst_sample(samples)
        with open(os.path.join(w["dir"], "run.sp")) as f:
            head, seed = header_from_deck(f.read())
        _, temp, vdd, _ = nominal_header(head)
        d = os.path.abspath(os.path.join(R8_DIR, "trim"))
        os.makedirs(d, exist_ok=True)
        hdr = os.path.join(d, "header.spice")
        with open(hdr, "w") as f:
            f.write(head)
        env = {"SIGNOFF_DIR": d, "SIGNOFF_HEADER": hdr, "SIGNOFF_NETLIST": os.path.abspath(
               os.path.join(w["dir"], "cells.spice")), "SIGNOFF_VDD": f"{vdd:g}", "SIGNOFF_TEMP": f"{temp:g}"}
        figs = dict(trim(env, root, vdd))
        lines += ["| corner | samples | least offset_steps | largest | seed of the largest in magnitude | "
                  "signoff sim exit |",
                  "|---|---|---|---|---|---|", *notes, "",
                  "The chosen sample and its trim run (transistors, the drawn leaves as their merged extraction, the "
                  "other leaves as schematics, with the logic in d_cosim):", "",
                  "| seed | corner | offset_steps | offset_mv | det_step_mv | code | s21_db | s21_loss_db |",
                  "|---|---|---|---|---|---|---|---|",
                  f"| {seed} | {w['corner']} | {w['offset_steps']:.4g} | {w['offset_mv']:.4g} | "
                  f"{w['det_step_mv']:.4g} | {figs['code']} | {figs['s21_db']:.4g} | {figs['s21_loss_db']:.4g} |",
                  "", "Every figure of that trim run: "
                  + ", ".join(f"{k} = {v}" if isinstance(v, int) else f"{k} = {v:.6g}" for k, v in figs.items())
                  + ".", "",
                  f"Verdict: s21_loss_db {figs['s21_loss_db']:.3g} dB against the search row's 1 dB: "
                  + ("met." if figs["s21_loss_db"] <= 1 else "NOT met."), ""]
        rc = 0
    except (MeasError, OSError, ValueError) as e:
        lines += [f"FAILED: {e}", "", "No figure is recorded from a run that failed.", ""]
    end = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    lines += [f"Finished {end}."]
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")
    print(f"r8_record: record written to {path}" + ("" if rc == 0 else " (a failure)"), file=sys.stderr)
    return rc


def parse_args(argv):
    """(path, samples, corners, jobs) from --record PATH --samples N --corners A,B,... [--jobs J]."""
    usage = "usage: python3 -m funl_meas.r8_record --record PATH --samples N --corners A,B [--jobs J]"
    if len(argv) not in (6, 8) or argv[0] != "--record" or argv[2] != "--samples" or argv[4] != "--corners" \
            or (len(argv) == 8 and argv[6] != "--jobs"):
        raise MeasError(usage)
    n = int(argv[3])
    corners = [c for c in argv[5].split(",") if c]
    jobs = int(argv[7]) if len(argv) == 8 else 2
    if n < 1 or not corners or jobs < 1:
        raise MeasError("need at least one sample, one corner and one job")
    return argv[1], n, corners, jobs


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        path, n, corners, jobs = parse_args(argv)
    except (MeasError, ValueError) as e:
        print(f"r8_record: {e}", file=sys.stderr)
        return 1
    return record_r8(path, n, corners, os.getcwd(), jobs)


if __name__ == "__main__":
    sys.exit(main())


