"""The deck runner of the command benches (trim, model, records), from the project root.

- snapshot: a copy, made once in a run folder, of the hand-SPICE files that the decks include, so that every deck
  of one run sees one circuit even when the sources change during it (signoff writes the cells once too).
- fill_root: a template's ROOT (the folder its `.include` lines start from) filled; comment lines keep theirs.
- run_deck: one deck in ngspice in the run folder ($SIGNOFF_DIR), the corner's header and the cells in front.
- ac_s21, ac_all, at_code: S21 at 1.2276 GHz at the eight tank codes from benches/trim/ac.sp, and at one code.
- with_lp: a deck in the low-power mode (LP high): `.param lp = 1` as its last line before `.end`, as signoff's
  `at = {lp = 1}` writes it (a later .param wins in ngspice).
"""
import os
import re
import shutil
import subprocess

from .ngdata import MeasError, read_figures
from .sparams import loss_db

NCODES = 8
SNAPSHOT = ("spice/funl_analog.spice", "benches/board.spice")
AC_DECK = "benches/trim/ac.sp"


def snapshot(d, root):
    """Copy the files of SNAPSHOT from root into d/src once (a second call keeps the first copy); return d/src."""
    snap = os.path.join(d, "src")
    for rel in SNAPSHOT:
        dst = os.path.join(snap, rel)
        if not os.path.exists(dst):
            os.makedirs(os.path.dirname(dst), exist_ok=True)
            shutil.copyfile(os.path.join(root, rel), dst)
    return snap


_ROOT = re.compile(r"\bROOT\b")


def fill_root(template, root):
    """The template with the word ROOT replaced by root outside comment lines."""
    return "\n".join(x if x.lstrip().startswith("*") else _ROOT.sub(lambda m: root, x)
                     for x in template.split("\n"))


def run_deck(name, text, env, header=None):
    """Write NAME.sp in $SIGNOFF_DIR: text's first line (the deck's title), `.include` of the header (header, or
    $SIGNOFF_HEADER) and of the cells ($SIGNOFF_NETLIST), then the rest of text. Run ngspice on it there and
    return its output, also written to NAME.log. Fails on a non-zero exit, or on an output line that starts with
    'error' or holds 'fatal' or 'failed'."""
    d = env["SIGNOFF_DIR"]
    if "\n" not in text:
        raise MeasError(f"{name}: a deck needs a title line and a body")
    title, rest = text.split("\n", 1)
    deck = os.path.join(d, f"{name}.sp")
    with open(deck, "w") as f:
        f.write(f"{title}\n.include {header or env['SIGNOFF_HEADER']}\n.include {env['SIGNOFF_NETLIST']}\n")
        f.write(rest)
    p = subprocess.run(["ngspice", "-b", deck], cwd=d, capture_output=True, text=True)
    log = p.stdout + p.stderr
    with open(os.path.join(d, f"{name}.log"), "w") as f:
        f.write(log)
    if p.returncode != 0:
        raise MeasError(f"ngspice failed on {name}.sp (exit {p.returncode}); see {name}.log")
    for line in log.splitlines():
        low = line.lower()
        if low.startswith("error") or "fatal" in low or "failed" in low:
            raise MeasError(f"{name}.sp: {line.strip()}")
    return log


def ac_all(text):
    """S21 (dB) at f0 at the eight codes, from the output of benches/trim/ac.sp."""
    fig = read_figures(text, [f"s21_code{k}_db" for k in range(NCODES)])
    return [fig[f"s21_code{k}_db"] for k in range(NCODES)]


def with_lp(text):
    """text with `.param lp = 1` inserted before its last `.end` line (benches/board.spice and the model's decks
    drive LP from the parameter lp). A deck with no `.end` line fails."""
    lines = text.split("\n")
    ends = [i for i, x in enumerate(lines) if x.strip().lower() == ".end"]
    if not ends:
        raise MeasError("the deck has no .end line to put the low-power mode's .param before")
    lines.insert(ends[-1], ".param lp = 1")
    return "\n".join(lines)


def ac_s21(env, root, name="ac", lp=False):
    """Run benches/trim/ac.sp (as NAME.sp, on the run's snapshot) and return ac_all of its output; lp: in the
    low-power mode (with_lp)."""
    with open(os.path.join(root, AC_DECK)) as f:
        text = fill_root(f.read(), snapshot(env["SIGNOFF_DIR"], root))
    return ac_all(run_deck(name, with_lp(text) if lp else text, env))


def at_code(s21, code):
    """(S21 at code, how far it lies below the best of the eight codes) from ac_all's list."""
    return s21[code], loss_db(s21, code)
