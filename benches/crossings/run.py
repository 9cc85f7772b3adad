"""Run each block's shortest bench once at each crossing corner and write the record, doc/crossings.md.

Run from the project root by `make crossings` (mk/crossings.mk), after benches/crossings/gen.py. Each pair is
one `signoff sim build/crossings/crossings.toml BENCH --corner C -j 1 --out build/crossings/runs/C/BENCH`, at
most two at once; signoff runs the bench, prints its figures and judges the locked rows (and the crossings' own
rows) at that corner. This script only orders the runs and copies what signoff printed into the record:
  - the bench's figures, from signoff's line "BENCH CORNER: name=value, ...";
  - each row, from signoff's line "row NAME, STATUS: VALUE UNIT (LIMIT) at CORNER", as printed.
det_levels and sh_track take their tone (RFOUT's peak at the best code) from the sp run at the same corner:
amp = 10 mV x |S21| at the best of the eight codes (the 20 mV EMF gives 10 mV into a matched 50 ohm port).
The short benches (all but trim) run again at the locked corners, with coil_k = 1, as the reference that each
crossing moves from (CI runs trim there).
`python3 benches/crossings/run.py --record` writes the record again from the last run's logs, running nothing.
Exits 1 when a run gave no figures (the record says so too); rows that are missed are recorded, not hidden.
"""
import concurrent.futures as cf
import datetime
import os
import re
import shutil
import subprocess
import sys
import threading
import tomllib

CONFIG = "build/crossings/crossings.toml"
HAND = "benches/crossings/crossings.toml"
RUNS = "build/crossings/runs"
RECORD = "doc/crossings.md"
WORKERS = 2

RF = ["sp", "power", "kick", "trim"]
# the trim bench takes 8 to 11 minutes at a crossing (one thread, a shared machine): the coils' spread at the
# locked corners runs without it (their S21 at each code is in sp)
RF_SHORT = ["sp", "power", "kick"]
BLOCKS = ["det_levels", "sh_track", "cmp_speed"]
# the coil-only corners are locked corners with the coils' metal spread: the block benches hold no coil
BENCHES = {"x_ff_hot_lv": RF + BLOCKS, "x_ss_cold_hv": RF + BLOCKS,
           "x_ss_hot_rclow": RF + BLOCKS, "x_ff_cold_rchigh": RF + BLOCKS,
           "x_ss_hot_coil": RF_SHORT, "x_ss_cold_coil": RF_SHORT, "x_ff_cold_coil": RF_SHORT}
# the same short benches at the locked corners, in the same run, as the reference that each crossing moves from
# (coils at their product values: coil_k = 1); the trim bench is left to CI there
LOCKED = "signoff/funl.limits.toml"
REF_BENCHES = ["sp", "power", "kick"] + BLOCKS
RF_DECKS = ("sp", "power", "kick")
NEEDS_AMP = ("det_levels", "sh_track")
# what each bench is for, and the locked row (or the budget) that its figures stand against
ABOUT = {
    "sp": "RF path: S11 (row s11), mu (row stability), S21 at f0 per tank code",
    "power": "supply power (row power), VCAS and M1's VDS (headroom). The power row bounds tt alone in CI; "
             "signoff sim judges it at whatever corner it is asked for, so its verdicts at the other corners "
             "are for reading only",
    "kick": "ring-down after a 50 mV supply step (the project's row ring_down)",
    "trim": "whole circuit, search on transistors and logic (rows s21, search, function). Row function_tt "
            "bounds tt alone in CI; signoff sim judges it at every corner it is asked for",
    "det_levels": "funl_det alone: DETI level, the 1 dB step that the detector_step row divides by, settling",
    "sh_track": "funl_sh on funl_det: tracking, hold step, droop, crossbar sharing (no locked row: against "
                "det_levels' step_mv at the same corner, which the search row rests on)",
    "cmp_speed": "funl_cmp: decision time at 2 mV (crossings row, the bench's 2 ns bound)",
}
FIG_LINE = re.compile(r"^(\S+) ([^\s:]+)((?: [^\s:=]+=[^\s:]+)*): (.*)$")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
ROW_LINE = re.compile(r"^row (\S+), ([^:]+): (.*?) at (\S+)((?: \S+=\S+)*)$")


def run(cmd, log):
    with open(log, "w") as f:
        p = subprocess.run(cmd, stdout=f, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    return p.returncode


def parse(log, bench, corner):
    """(figures as text pairs, rows as (name, status, text), what signoff said of a failed run) from signoff
    sim's printed lines."""
    figs, rows, said = [], [], []
    with open(log) as f:
        for line in f.read().splitlines():
            m = ROW_LINE.match(line)
            if m and m.group(4) == corner:
                rows.append((m.group(1), m.group(2), m.group(3)))
                continue
            m = FIG_LINE.match(line)
            if m and m.group(1) == bench and m.group(2) == corner:
                pairs = [p.partition("=") for p in m.group(4).split(", ")]
                if all(re.fullmatch(r"[A-Za-z_]\w*", k) and NUMBER.fullmatch(v) for k, _, v in pairs):
                    figs += [(k, v) for k, _, v in pairs]
                else:
                    # signoff's line of the same form that says why a run gave nothing
                    said.append(m.group(4))
    return figs, rows, said


def amp_from_sp(figs):
    s21 = [float(v) for k, v in figs if re.fullmatch(r"s21_code\d_db", k)]
    if len(s21) != 8:
        raise ValueError(f"sp gave {len(s21)} of the 8 s21_codeK_db figures")
    return 10e-3 * 10 ** (max(s21) / 20)


class Runner:
    def __init__(self, plan, reference):
        self.lock = threading.Lock()
        self.results = {}
        self.amp = {}
        self.plan = plan
        self.reference = reference

    def job(self, corner, bench):
        out = f"{RUNS}/{corner}/{bench}"
        cmd = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "1", "--out", out]
        note = ""
        if corner in self.reference and bench in RF_DECKS:
            cmd += ["--at", "coil_k=1"]
        if bench in NEEDS_AMP:
            with self.lock:
                amp = self.amp.get(corner)
            if amp is None:
                os.makedirs(f"{RUNS}/{corner}", exist_ok=True)
                with open(f"{RUNS}/{corner}/{bench}.note", "w") as f:
                    f.write("not run: the sp run at this corner gave no S21")
                return
            cmd += ["--at", f"amp={amp:.4g}"]
            note = f"amp = {amp * 1e3:.4g} mV (10 mV x best |S21| of sp here)"
        os.makedirs(f"{RUNS}/{corner}", exist_ok=True)
        log = f"{RUNS}/{corner}/{bench}.log"
        t0 = datetime.datetime.now()
        rc = run(cmd, log)
        secs = (datetime.datetime.now() - t0).total_seconds()
        with open(f"{RUNS}/{corner}/{bench}.note", "w") as f:
            f.write(f"exit {rc}\n{note}")
        figs, rows, _ = parse(log, bench, corner)
        if bench == "sp":
            try:
                with self.lock:
                    self.amp[corner] = amp_from_sp(figs)
            except ValueError:
                pass
        print(f"crossings: {corner} {bench}: exit {rc}, {len(figs)} figures, {len(rows)} rows, {secs:.0f} s",
              flush=True)

    def go(self):
        # sp first at every corner (the block benches wait for its S21), then the trim runs (the longest),
        # then the rest; a block bench that needs amp is queued after its corner's sp has finished
        first = [(c, "sp") for c in self.plan]
        trims = [(c, "trim") for c in self.plan if "trim" in self.plan[c]]
        rest = [(c, b) for c in self.plan for b in self.plan[c] if b not in ("sp", "trim")]
        with cf.ThreadPoolExecutor(WORKERS) as pool:
            list(pool.map(lambda cb: self.job(*cb), first))
            list(pool.map(lambda cb: self.job(*cb), trims + rest))


def collect(plan):
    """{(corner, bench): (exit code or None, figures, rows, note)} from the logs and notes in RUNS."""
    results = {}
    for c in plan:
        for b in plan[c]:
            try:
                with open(f"{RUNS}/{c}/{b}.note") as f:
                    head, _, note = f.read().partition("\n")
            except OSError:
                results[(c, b)] = (None, [], [], "not run")
                continue
            if not head.startswith("exit "):
                results[(c, b)] = (None, [], [], head)
                continue
            figs, rows, said = parse(f"{RUNS}/{c}/{b}.log", b, c)
            note = note.strip()
            if said:
                note = (note + "; " if note else "") + "signoff: " + " / ".join(said)
            results[(c, b)] = (int(head.split()[1]), figs, rows, note)
    return results


def git(*args):
    p = subprocess.run(["git", *args], capture_output=True, text=True)
    return p.stdout.strip() if p.returncode == 0 else "unknown"


def record(results, corners, plan, reference, started, finished):
    commit = git("rev-parse", "--short", "HEAD")
    dirty = git("status", "--porcelain", "--untracked-files=no")
    changed = " with uncommitted changes to tracked files" if dirty else ""
    L = ["# Funl crossings record", "",
         "Written by `make crossings` (mk/crossings.mk: benches/crossings/gen.py, then benches/crossings/run.py);",
         "do not edit by hand. Outside CI. Each block's shortest bench once at each crossing corner that the",
         "specification's ranges allow, besides the locked corners, and the short ones again at the locked corners",
         "as the reference they move from. Every figure and every row's verdict below is what",
         "`signoff sim build/crossings/crossings.toml BENCH --corner C` printed, copied as it stands; the rows are",
         "the locked ones (signoff/funl.limits.toml), funl.toml's own that have no `at`, and the crossings' own",
         "rows named x_* (benches/crossings/crossings.toml). Each leaf with a `layout` in signoff/funl.toml is",
         "simulated as its extraction (capacitance only), the others as schematics, under the hand-SPICE top",
         "with lumped coils; signoff's lines in build/crossings/runs/CORNER/BENCH.log name which.", "",
         f"Run: {started:%Y-%m-%d %H:%M} to {finished:%H:%M} UTC, commit {commit}{changed}.", "",
         "Coils: every run includes a scaled copy of spice/funl_analog.spice (build/crossings/root/spice/), in",
         "which Ld's and Ls's loss resistors are multiplied by coil_k: each crossing corner sets it with its res",
         "corner (1.18 at res high, 0.82 at res low: the thick metal's +/-18% sheet spread); the reference runs",
         "at the locked corners set coil_k = 1 (signoff sim --at). The product is unchanged.", "",
         "det_levels and sh_track: the stand-in tone's peak (amp) is 10 mV x the best |S21| of the sp run at the",
         "same corner, as the decks' heads take it at the locked corners.", ""]
    L += ["## Corners", "", "| corner | process | vdd (V) | temp (C) | res, cap | coil_k | benches |",
          "|---|---|---|---|---|---|---|"]
    for c in plan:
        d = corners[c]
        k = 1 if c in reference else d["params"]["coil_k"]
        kind = " (locked: reference)" if c in reference else ""
        L.append(f"| {c}{kind} | {d['process']} | {d['vdd']} | {d['temp']} | {d.get('res', '-')}, "
                 f"{d.get('cap', '-')} | {k} | {', '.join(plan[c])} |")
    misses, failures = [], []
    for c in plan:
        for b in plan[c]:
            rc, figs, rows, note = results[(c, b)]
            # signoff sim exits 1 when a row is missed, too: only a run with no figures is a failed run
            if not figs:
                failures.append(f"{c} {b}: " + (note if rc is None else f"exit {rc}, no figures; "
                                                f"see {RUNS}/{c}/{b}.log"))
            for name, status, text in rows:
                if not status.startswith("met"):
                    misses.append(f"{c} {b}: row {name}, {status}: {text}")
    L += ["", "## Where a block stops working or misses a row", ""]
    L += [f"- {m}" for m in failures + misses] or ["- nowhere: every run gave its figures and every row that "
                                                   "signoff printed was met"]
    # one table a bench: its figures (rows of the table) at each corner where it ran (columns), then each row
    # that signoff judged there, with its verdict and value as printed
    for b in ABOUT:
        cs = [c for c in plan if b in plan[c]]
        if not cs:
            continue
        L += ["", f"## {b}", "", f"{ABOUT[b]}.", ""]
        names, rownames, limit = [], [], {}
        for c in cs:
            rc, figs, rows, note = results[(c, b)]
            names += [k for k, _ in figs if k not in names]
            for name, status, text in rows:
                if name not in rownames:
                    rownames.append(name)
                m = re.search(r"\(([^)]*)\)\s*$", text)
                if m:
                    limit[name] = m.group(1)
        L.append("| | " + " | ".join(cs) + " |")
        L.append("|---|" + "---|" * len(cs))
        for k in names:
            cells = []
            for c in cs:
                fig = dict(results[(c, b)][1])
                cells.append(fig.get(k, "-"))
            L.append(f"| {k} | " + " | ".join(cells) + " |")
        for name in rownames:
            cells = []
            for c in cs:
                got = {n: (st, t) for n, st, t in results[(c, b)][2]}
                if name not in got:
                    cells.append("-")
                    continue
                st, t = got[name]
                value = re.sub(r"\s*\([^)]*\)\s*$", "", t)
                word = st.replace(" on the schematic", "")
                cells.append(f"{word} {value}" if word.startswith("met") else f"**{word}** {value}")
            L.append(f"| row {name} ({limit.get(name, '')}) | " + " | ".join(cells) + " |")
        notes = [f"{c}: {results[(c, b)][3]}" for c in cs if results[(c, b)][3]]
        fails = [c for c in cs if not results[(c, b)][1]]
        if notes:
            L += ["", "Notes: " + "; ".join(notes) + "."]
        if fails:
            L += ["", "No figures at " + ", ".join(fails) + f" (logs in {RUNS}/CORNER/{b}.log)."]
    with open(RECORD, "w") as f:
        f.write("\n".join(L).rstrip() + "\n")
    return failures, misses


def main():
    with open(HAND, "rb") as f:
        hand = tomllib.load(f)
    with open(LOCKED, "rb") as f:
        locked = tomllib.load(f)
    crossing = {c["name"]: c for c in hand["corner"]}
    if set(crossing) != set(BENCHES):
        print(f"run: the corners of {HAND} and this script's list differ: {sorted(set(crossing) ^ set(BENCHES))}",
              file=sys.stderr)
        return 1
    if not os.path.exists(CONFIG):
        print(f"run: {CONFIG} is missing (benches/crossings/gen.py writes it)", file=sys.stderr)
        return 1
    reference = {c["name"]: c for c in locked["corner"]}
    corners = {**crossing, **reference}
    plan = {**{c: BENCHES[c] for c in crossing}, **{c: REF_BENCHES for c in reference}}
    if sys.argv[1:] == ["--record"]:
        # the record again from the logs of the last run (its start: the folder's time)
        started = datetime.datetime.fromtimestamp(os.path.getmtime(RUNS), datetime.timezone.utc)
    else:
        shutil.rmtree(RUNS, ignore_errors=True)
        os.makedirs(RUNS)
        started = datetime.datetime.now(datetime.timezone.utc)
        Runner(plan, set(reference)).go()
    failures, misses = record(collect(plan), corners, plan, set(reference), started,
                              datetime.datetime.now(datetime.timezone.utc))
    print(f"crossings: wrote {RECORD}: {len(failures)} runs without figures, {len(misses)} rows missed")
    for m in failures + misses:
        print(f"  {m}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
