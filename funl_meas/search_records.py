"""The records of the search's tolerance (make tone-tolerance, make supply-ripple; mk/searchrecords.mk), outside CI:
the trim bench (funl_meas.trim_bench) over cases of tone level, comparator offset and supply ripple, each case's
stored loss against the 0.5 dB aim, written to a markdown record, misses and failures too.

    python3 -m funl_meas.search_records tone   --record PATH [--jobs J] [--samples N]
    python3 -m funl_meas.search_records ripple --record PATH [--jobs J]

tone: the tone at -32 and -28 dBm at tt, ss_hot, ss_cold and ff_cold with nominal devices, and at ss_hot and
  ff_cold with the detcomp mismatch seeds of the largest and of the least offset_steps (the largest of each sign
  when both occur; with funl_cmp's designed offset every sample there has been positive, and the least is then
  the nearest to the other sign), chosen as record R8 chooses its seed: from `signoff sim signoff/funl.toml detcomp --corner C --samples N`
  (signoff's fixed seeds), the trim run then taking that sample's own header and cells (r8_record). 16 cases.
ripple: 20 mV peak of sine ripple on VDD at 0.3 and 1 MHz, phase 0, 90, 180 and 270 degrees at RST_N's release,
  the -30 dBm tone, nominal devices, at ss_hot and ff_cold; off tt the 27 C / 1.8 V search runs with the same
  ripple (the trim bench's options). 16 cases; each frequency's worst phase is summed up.

A case with nominal devices is `signoff sim benches/records/records.toml trim_options --corner C --at ...` (signoff
writes the corner's header and cells); a seeded case runs `python3 -m funl_meas.trim_bench` itself with the
sample's header and cells, the options in SIGNOFF_TONE_DBM, SIGNOFF_RIPPLE_* as signoff would set them. Every
case has its own folder under the work folder, J cases at once, one ngspice thread each (the trim bench's decks
set num_threads=1). A case that does not run through, or whose figures do not read, is a failed case in the
record, and the command exits 1; a miss of the aim is a result, and the command exits 0.

The stored loss of a case is the trim bench's s21_loss_db: S21 at 1.2276 GHz at the best of the eight codes (the
bench's .ac) less S21 at the stored code, the worse of the corner's own search and (off tt) the code of the
search at 27 C and 1.8 V with the corner's process, applied at the corner.
"""
import argparse
import concurrent.futures
import datetime
import glob
import math
import os
import subprocess
import sys
from dataclasses import dataclass, field

from .decks import ac_all
from .ngdata import MeasError, read_figures
from .r8_record import detcomp_samples, header_from_deck
from .sparams import best_code
from .trim_bench import nominal_header

AIM_DB = 0.5                       # stored loss aim (dB)
TONE_CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
SEED_CORNERS = ("ss_hot", "ff_cold")
TONE_LEVELS = (-32.0, -28.0)
RIPPLE_CORNERS = ("ss_hot", "ff_cold")
RIPPLE_MV = 20.0
RIPPLE_HZ = (0.3e6, 1e6)
RIPPLE_DEG = (0.0, 90.0, 180.0, 270.0)
SAMPLES = 30
CASE_TIMEOUT_S = 90 * 60           # one trim run takes 10 to 40 minutes at one thread; past this it has failed
CONFIG = "benches/records/records.toml"
BENCH = "trim_options"
FIGS = ("code", "code_nominal", "done_us", "tone_gain_db", "s21_search_db", "loss_search_db", "s21_stored_db",
        "loss_stored_db", "s21_db", "s21_loss_db")


@dataclass(frozen=True)
class Case:
    """One trim run: corner, tone level (dBm), ripple (mV peak, Hz, degrees; mv 0 is none) and devices: seed None
    for nominal, else the detcomp sample's seed, its offset_steps, and the folder holding its run.sp and
    cells.spice."""
    corner: str
    tone_dbm: float = -30.0
    ripple_mv: float = 0.0
    ripple_hz: float = 0.0
    ripple_deg: float = 0.0
    seed: int = None
    offset_steps: float = None
    sample_dir: str = None

    def at(self):
        """The options as signoff's --at pairs (name, value), in a fixed order."""
        out = [("tone_dbm", self.tone_dbm)]
        if self.ripple_mv:
            out += [("ripple_mv", self.ripple_mv), ("ripple_hz", self.ripple_hz), ("ripple_deg", self.ripple_deg)]
        return out

    def env(self):
        """The options as the environment that signoff would set from --at."""
        return {f"SIGNOFF_{k.upper()}": f"{v:g}" for k, v in self.at()}

    def devices(self):
        if self.seed is None:
            return "nominal"
        return f"seed {self.seed} ({self.offset_steps:+.3g} steps)"

    def ripple(self):
        if not self.ripple_mv:
            return "none"
        return f"{self.ripple_mv:g} mV, {self.ripple_hz / 1e6:g} MHz, {self.ripple_deg:g} deg"

    def name(self):
        parts = [self.corner, f"{self.tone_dbm:g}dBm"]
        if self.ripple_mv:
            parts += [f"{self.ripple_hz / 1e6:g}MHz", f"{self.ripple_deg:g}deg"]
        if self.seed is not None:
            parts.append(f"seed{self.seed}")
        return "_".join(parts)


@dataclass
class Result:
    """A case's figures (trim bench's names, and best_code, s21_best_db from its .ac), or why it failed."""
    case: Case
    figs: dict = field(default_factory=dict)
    error: str = None
    minutes: float = None

    @property
    def ok(self):
        return self.error is None

    def loss(self):
        return self.figs["s21_loss_db"]


# ---- the cases ----

def seed_extremes(samples):
    """(largest, least) of a list of detcomp samples (dicts with seed and offset_steps) by offset_steps: the
    largest offset of each sign, or, when every sample has one sign, the largest and the nearest to the other
    sign. On a tie the first. Fails on fewer than two samples or a figure that is not finite."""
    if len(samples) < 2:
        raise MeasError(f"{len(samples)} detcomp samples: two or more are needed")
    for s in samples:
        x = s.get("offset_steps")
        if isinstance(x, bool) or not (isinstance(x, float) and math.isfinite(x)):
            raise MeasError(f"sample seed {s.get('seed')}: offset_steps {x!r}")
    hi = max(samples, key=lambda s: s["offset_steps"])
    lo = min(samples, key=lambda s: s["offset_steps"])
    return hi, lo


def tone_cases(seeds):
    """The tone record's cases: the levels at each corner with nominal devices, then with each chosen seed.
    seeds: {corner: [sample dicts (seed, offset_steps, dir)]} for SEED_CORNERS."""
    cases = [Case(c, tone_dbm=p) for c in TONE_CORNERS for p in TONE_LEVELS]
    for c in SEED_CORNERS:
        for s in seeds[c]:
            cases += [Case(c, tone_dbm=p, seed=s["seed"], offset_steps=s["offset_steps"], sample_dir=s["dir"])
                      for p in TONE_LEVELS]
    return cases


def ripple_cases():
    """The ripple record's cases: each corner, frequency and phase, with the -30 dBm tone and nominal devices."""
    return [Case(c, ripple_mv=RIPPLE_MV, ripple_hz=f, ripple_deg=d)
            for c in RIPPLE_CORNERS for f in RIPPLE_HZ for d in RIPPLE_DEG]


# ---- one case ----

def signoff_cmd(case, out):
    """The signoff sim command of a case with nominal devices."""
    cmd = ["signoff", "sim", CONFIG, BENCH, "--corner", case.corner, "--out", out]
    for k, v in case.at():
        cmd += ["--at", f"{k}={v:g}"]
    return cmd


def run_folder(out):
    """The one run folder that signoff sim left under OUT/spec/BENCH/."""
    dirs = [d for d in glob.glob(os.path.join(out, "spec", BENCH, "*")) if os.path.isdir(d)]
    if len(dirs) != 1:
        raise MeasError(f"{len(dirs)} run folders under {out}/spec/{BENCH}, expected one")
    return dirs[0]


def case_figures(run_dir, log_text):
    """A case's figures from the trim bench's output (log_text) and its .ac (run_dir/ac.log): the printed
    figures of FIGS, best_code and s21_best_db. The .ac must give the printed S21 and loss at both codes, and
    s21_loss_db must be the worse loss."""
    figs = read_figures(log_text, FIGS)
    for k in ("code", "code_nominal"):
        if figs[k] != int(figs[k]) or not 0 <= figs[k] < 8:
            raise MeasError(f"{k} = {figs[k]!r} is not a code")
        figs[k] = int(figs[k])
    try:
        with open(os.path.join(run_dir, "ac.log")) as f:
            s21 = ac_all(f.read())
    except OSError as e:
        raise MeasError(f"no .ac output in {run_dir}: {e}") from None
    k = best_code(s21)
    # the .ac is this run's, and the losses are best less stored, the worse of the two searches
    for code, name, loss in ((figs["code"], "s21_search_db", "loss_search_db"),
                             (figs["code_nominal"], "s21_stored_db", "loss_stored_db")):
        if abs(s21[code] - figs[name]) > 1e-3 or abs(s21[k] - s21[code] - figs[loss]) > 1e-3:
            raise MeasError(f"ac.log's S21 at code {code} ({s21[code]:.6g}) and best code {k} ({s21[k]:.6g}) do "
                            f"not give the printed {name} ({figs[name]:.6g}) and {loss} ({figs[loss]:.6g})")
    if abs(figs["s21_loss_db"] - max(figs["loss_search_db"], figs["loss_stored_db"])) > 1e-6:
        raise MeasError(f"s21_loss_db {figs['s21_loss_db']:.6g} is not the worse of the two losses")
    figs["best_code"] = k
    figs["s21_best_db"] = s21[k]
    return figs


def _run(cmd, log, cwd, env=None, timeout=CASE_TIMEOUT_S):
    """Run cmd, its output to log; (exit code, output). A time-out is exit code None."""
    try:
        with open(log, "w") as f:
            p = subprocess.run(cmd, cwd=cwd, env=env, stdout=f, stderr=subprocess.STDOUT, timeout=timeout)
        rc = p.returncode
    except subprocess.TimeoutExpired:
        rc = None
    with open(log) as f:
        return rc, f.read()


def run_case(case, work, root):
    """Run one case in WORK/NAME (emptied first is the caller's job); a Result, failed or not."""
    t0 = datetime.datetime.now()
    d = os.path.abspath(os.path.join(work, case.name()))
    res = Result(case)
    try:
        os.makedirs(d, exist_ok=True)
        if case.seed is None:
            rc, text = _run(signoff_cmd(case, os.path.join(d, "out")), os.path.join(d, "case.log"), root)
            if rc != 0:
                raise MeasError(f"signoff sim {'timed out' if rc is None else f'exit {rc}'} ({d}/case.log)")
            rd = run_folder(os.path.join(d, "out"))
            with open(os.path.join(rd, "command.log")) as f:
                text = f.read()
        else:
            with open(os.path.join(case.sample_dir, "run.sp")) as f:
                head, seed = header_from_deck(f.read())
            if seed != case.seed:
                raise MeasError(f"the sample's deck sets seed {seed}, not {case.seed}")
            _, temp, vdd, _ = nominal_header(head)
            rd = os.path.join(d, "run")
            os.makedirs(rd, exist_ok=True)
            hdr = os.path.join(rd, "header.spice")
            with open(hdr, "w") as f:
                f.write(head)
            env = dict(os.environ)
            for k in [k for k in env if k.startswith("SIGNOFF_")]:
                del env[k]
            env.update(case.env())
            env.update({"SIGNOFF_DIR": rd, "SIGNOFF_HEADER": hdr, "SIGNOFF_CORNER": case.corner,
                        "SIGNOFF_NETLIST": os.path.abspath(os.path.join(case.sample_dir, "cells.spice")),
                        "SIGNOFF_VDD": f"{vdd:g}", "SIGNOFF_TEMP": f"{temp:g}", "SIGNOFF_SEED": str(seed)})
            rc, text = _run([sys.executable, "-m", "funl_meas.trim_bench"], os.path.join(d, "case.log"), root, env)
            if rc != 0:
                raise MeasError(f"trim bench {'timed out' if rc is None else f'exit {rc}'} ({d}/case.log)")
        res.figs = case_figures(rd, text)
    except (MeasError, OSError, ValueError) as e:
        res.error = str(e)
    res.minutes = (datetime.datetime.now() - t0).total_seconds() / 60
    return res


def run_cases(cases, work, root, jobs, runner=run_case):
    """Every case, jobs at once; the results in the cases' order."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as ex:
        return list(ex.map(lambda c: runner(c, work, root), cases))


def detcomp_seeds(corners, n, work, jobs, root):
    """{corner: [largest, least]} of detcomp's n samples at each corner (signoff sim, jobs at once), and the
    table rows that say what was drawn."""
    seeds, rows = {}, []
    for c in corners:
        out = os.path.join(work, f"detcomp_{c}")
        rc, _ = _run(["signoff", "sim", "-j", str(jobs), "signoff/funl.toml", "detcomp", "--corner", c,
                      "--samples", str(n), "--out", out], os.path.join(work, f"detcomp_{c}.log"), root)
        if rc != 0:
            raise MeasError(f"detcomp's samples at {c}: signoff sim "
                            f"{'timed out' if rc is None else f'exit {rc}'} ({work}/detcomp_{c}.log)")
        samples = detcomp_samples(out, c, n)
        hi, lo = seed_extremes(samples)
        seeds[c] = [hi, lo]
        rows.append(f"| {c} | {n} | {lo['offset_steps']:.4g} (seed {lo['seed']}) | "
                    f"{hi['offset_steps']:.4g} (seed {hi['seed']}) | {hi['det_step_mv']:.4g} |")
    return seeds, rows


# ---- the record ----

def fmt(x, digits=4):
    return str(x) if isinstance(x, int) else f"{x:.{digits}g}"


def case_row(r):
    c = r.case
    first = f"| {c.corner} | {c.devices()} | {c.tone_dbm:g} | {c.ripple()} |"
    if not r.ok:
        return first + f" FAILED: {r.error} | | | | | | |"
    f = r.figs
    verdict = "met" if r.loss() <= AIM_DB else "MISSED"
    return (first + f" {f['code']} | {f['code_nominal'] if c.corner != 'tt' else '-'} | {f['best_code']} | "
            f"{f['loss_search_db']:.3f} / {f['loss_stored_db']:.3f} | **{r.loss():.3f}** {verdict} | "
            f"{f['done_us']:.3f} | {f['tone_gain_db']:.2f} |")


TABLE_HEAD = ["| corner | devices | tone (dBm) | ripple on VDD | code (search at the corner) | code (search at 27 C, "
              "1.8 V) | best code | loss of each (dB) | stored loss (dB) | done (us) | tone gain (dB) |",
              "|---|---|---|---|---|---|---|---|---|---|---|"]


def summary(results, groups=None):
    """The summary line: FAILED when a case did not run, else met or missed, with the worst case. groups: a
    function of a case giving a group (the ripple's corner and frequency), for a line each with its worst."""
    failed = [r for r in results if not r.ok]
    ran = [r for r in results if r.ok]
    lines = []
    if groups:
        keys = []
        for r in results:
            if groups(r.case) not in keys:
                keys.append(groups(r.case))
        for k in keys:
            rs = [r for r in results if groups(r.case) == k]
            ok = [r for r in rs if r.ok]
            line = f"- {k}: "
            if ok:
                w = max(ok, key=Result.loss)
                line += (f"worst of {len(ok)} {w.loss():.3f} dB ({w.case.name()}), "
                         + ("met" if w.loss() <= AIM_DB else "MISSED"))
            if len(ok) < len(rs):
                line += ("; " if ok else "") + f"{len(rs) - len(ok)} of {len(rs)} cases FAILED to run"
            lines.append(line)
    if failed:
        head = (f"Summary: FAILED: {len(failed)} of {len(results)} cases did not run "
                f"({', '.join(r.case.name() for r in failed)})")
        if ran:
            w = max(ran, key=Result.loss)
            head += f"; of the others the worst stored loss is {w.loss():.3f} dB ({w.case.name()})"
        return [head + "."] + lines
    w = max(ran, key=Result.loss)
    missed = [r for r in ran if r.loss() > AIM_DB]
    if missed:
        head = (f"Summary: MISSED: {len(missed)} of {len(results)} cases above the {AIM_DB} dB aim; the worst "
                f"stored loss is {w.loss():.3f} dB ({w.case.name()}).")
    else:
        head = (f"Summary: met: every one of the {len(results)} cases within the {AIM_DB} dB aim; the worst stored "
                f"loss is {w.loss():.3f} dB ({w.case.name()}).")
    return [head] + lines


def _git(*args):
    p = subprocess.run(["git", *args], capture_output=True, text=True)
    return p.stdout.strip() if p.returncode == 0 else "unknown"


def write_record(path, title, target, command, intro, results, started, finished, commit, clean, extra=(),
                 groups=None, error=None):
    """The record's markdown at path; returns its text."""
    lines = [f"# {title}", "",
             f"Written by `make {target}` (mk/searchrecords.mk): `{command}`; not edited by hand. Started "
             f"{started}, finished {finished}, at commit {commit}"
             + (" (clean tree)." if clean else " with uncommitted changes in tracked files."), "", *intro, ""]
    if extra:
        lines += [*extra, ""]
    if error:
        lines += [f"FAILED before the cases ran: {error}", ""]
    if results:
        lines += ["The stored loss is the trim bench's s21_loss_db: S21 at 1.2276 GHz at the best of the eight "
                  "codes (the bench's .ac) less S21 at the stored code, the worse of the corner's own search and, "
                  "off tt, of the code found at 27 C and 1.8 V with the corner's process applied at the corner "
                  "(the two losses in that order under \"loss of each\"). Aim: "
                  f"{AIM_DB} dB or less. Done is RST_N's release to DONE in the corner's own search; the tone "
                  "gain is that search's, against the tone's own level.", "", *TABLE_HEAD,
                  *[case_row(r) for r in results], ""]
        lines += summary(results, groups)
    elif not error:
        lines += ["Summary: FAILED: no case ran."]
    else:
        lines += ["Summary: FAILED: no case ran; no figure is recorded from a run that failed."]
    text = "\n".join(lines) + "\n"
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    with open(path, "w") as f:
        f.write(text)
    return text


TONE_INTRO = [
    "The search's tolerance of the tone's level (design review of the landed macro, T1, and of the plan's "
    "extension, C4): the trim bench (funl_meas.trim_bench, the whole macro on transistors with the drawn leaves "
    "extracted and the logic in d_cosim) with the tone at -32 and -28 dBm available, 2 dB either side of the "
    "-30 dBm of the trim procedure, in every transient of the bench (the search, the search at 27 C and 1.8 V "
    "off tt, the stored-code run). The detector's step falls in proportion to the tone's power, so -32 dBm "
    "shrinks the step against the comparator's dead band and offset; -28 dBm raises the detector's level.",
    "",
    "Cases: the four locked corners with nominal devices (`signoff sim benches/records/records.toml trim_options "
    "--corner C --at tone_dbm=P`), and at ss_hot and ff_cold, where the review found the step least against the "
    "offset and the search one code short, the detcomp mismatch seeds of the largest and of the least "
    "offset_steps, chosen as record R8 chooses its seed (the trim bench then runs with that sample's own "
    "header, seed and cells; the order of instances fixes the draws, so its comparator has the same mismatch "
    "as in detcomp; no figure of the trim run checks it)."]

RIPPLE_INTRO = [
    "The search's tolerance of supply ripple (design review of the landed macro, T7): the trim bench with "
    f"{RIPPLE_MV:g} mV peak of sine ripple on VDD (at the board side of VDD's bondwire), at "
    f"{' and '.join(f'{f / 1e6:g}' for f in RIPPLE_HZ)} MHz, each at {len(RIPPLE_DEG)} phases "
    f"({', '.join(f'{d:g}' for d in RIPPLE_DEG)} degrees at RST_N's release), the -30 dBm tone and nominal "
    "devices, at ss_hot and ff_cold: `signoff sim benches/records/records.toml trim_options --corner C --at "
    "ripple_mv=20 --at ripple_hz=F --at ripple_deg=D --at tone_dbm=-30`. The ripple runs from the start of each "
    "search transient to its end, and is on during both searches: the corner's own and the search at 27 C and "
    "1.8 V with the corner's process whose code is applied at the corner (the trim bench's stored-code run, "
    "with ENCAL low, has no ripple). The review saw the failure near 1 MHz; 0.3 MHz is a slower ripple whose "
    "period (3.3 us) is longer than the search (about 1.4 us), so the phase picks the slope it sees."]


def record(kind, path, jobs, samples, root, work, runner=run_case):
    """Run a record (kind tone or ripple) and write it; 0 when every case ran, else 1."""
    now = lambda: datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    started = now()
    commit = _git("rev-parse", "HEAD")
    clean = _git("status", "--porcelain", "--untracked-files=no", "--", ".", ":!doc/records") == ""
    if kind == "tone":
        target, title, intro = "tone-tolerance", "The search over the tone's level and comparator offset", TONE_INTRO
        command = f"python3 -m funl_meas.search_records tone --record {path} --jobs {jobs} --samples {samples}"
        groups = lambda c: f"{c.tone_dbm:g} dBm, {'nominal devices' if c.seed is None else 'detcomp seeds'}"
    else:
        target, title, intro = "supply-ripple", "The search under supply ripple", RIPPLE_INTRO
        command = f"python3 -m funl_meas.search_records ripple --record {path} --jobs {jobs}"
        groups = lambda c: f"{c.corner}, {c.ripple_hz / 1e6:g} MHz, {len(RIPPLE_DEG)} phases"
    os.makedirs(work, exist_ok=True)
    extra, results, error = [], [], None
    try:
        if kind == "tone":
            seeds, rows = detcomp_seeds(SEED_CORNERS, samples, work, jobs, root)
            extra = ["detcomp's samples (signoff's fixed seeds) and the seeds chosen:", "",
                     "| corner | samples | least offset_steps | largest offset_steps | detector step, largest's "
                     "sample (mV/dB at -30 dBm) |", "|---|---|---|---|---|", *rows]
            cases = tone_cases(seeds)
        else:
            cases = ripple_cases()
        results = run_cases(cases, work, root, jobs, runner)
    except (MeasError, OSError, ValueError) as e:
        error = str(e)
    if results:
        mins = [r.minutes for r in results if r.minutes is not None]
        if mins:
            extra += ([""] if extra else []) + [f"{len(results)} cases, {jobs} at once; one case took {min(mins):.1f} to "
                      f"{max(mins):.1f} minutes."]
    write_record(path, title, target, command, intro, results, started, now(), commit, clean, extra, groups,
                 error)
    rc = 0 if results and not error and all(r.ok for r in results) else 1
    print(f"search_records: record written to {path}" + ("" if rc == 0 else " (a failure)"), file=sys.stderr)
    return rc


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m funl_meas.search_records")
    ap.add_argument("kind", choices=("tone", "ripple"))
    ap.add_argument("--record", required=True)
    ap.add_argument("--jobs", type=int, default=8)
    ap.add_argument("--samples", type=int, default=SAMPLES)
    ap.add_argument("--work", default=None, help="work folder (default build/records/KIND)")
    a = ap.parse_args(argv)
    if a.jobs < 1 or a.samples < 2:
        print("search_records: --jobs must be 1 or more and --samples 2 or more", file=sys.stderr)
        return 1
    root = os.getcwd()
    work = os.path.abspath(a.work or os.path.join("build", "records", a.kind))
    return record(a.kind, a.record, a.jobs, a.samples, root, work)


if __name__ == "__main__":
    sys.exit(main())
