"""Strict readers for what ngspice writes.

wrdata (no header): for each vector in order, the columns x, real, imag (complex) or x, value (real).
"""
import math
import re

import numpy as np


class MeasError(ValueError):
    """A missing, short or garbled input: no figure is given."""


def read_text(path, encoding="ascii"):
    """The file's text; a file that cannot be read, or does not decode, fails (MeasError naming it)."""
    try:
        with open(path, encoding=encoding) as f:
            return f.read()
    except OSError as e:
        raise MeasError(f"{path}: cannot read ({e.strerror or e})") from None
    except UnicodeDecodeError:
        raise MeasError(f"{path}: not a text file") from None


def read_wrdata(path, nvec, cplx, increasing="strict"):
    """Read an ngspice wrdata file of nvec vectors (cplx: complex, else real).

    Returns (x, y): x the sweep (n rows), y an array (nvec, n), complex or real.
    Fails on: no file, no row, a blank line inside the table, a wrong column count, a token that is not a finite
    number, x columns that differ between vectors, or x out of order (increasing = "strict" for ac and noise
    sweeps, "nondecreasing" for a transient, whose time points may print alike at 9 digits).
    """
    width = 3 if cplx else 2
    ncol = nvec * width
    lines = read_text(path).rstrip().splitlines()
    if not lines or not lines[0].strip():
        raise MeasError(f"{path}: no data rows")
    rows = []
    for n, line in enumerate(lines, 1):
        tok = line.split()
        if len(tok) != ncol:
            raise MeasError(f"{path}:{n}: {len(tok)} columns, expected {ncol} ({nvec} "
                            f"{'complex' if cplx else 'real'} vectors)")
        try:
            row = [float(t) for t in tok]
        except ValueError:
            raise MeasError(f"{path}:{n}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(v) for v in row):
            raise MeasError(f"{path}:{n}: nan or inf in {line.strip()!r}")
        rows.append(row)
    a = np.array(rows)
    x = a[:, 0]
    for k in range(1, nvec):
        if not np.array_equal(a[:, k * width], x):
            raise MeasError(f"{path}: x column of vector {k + 1} differs from vector 1's")
    if len(x) > 1:
        step = np.diff(x)
        bad = step <= 0 if increasing == "strict" else step < 0
        if bad.any():
            raise MeasError(f"{path}:{int(np.argmax(bad)) + 2}: x out of order")
    if cplx:
        y = np.array([a[:, k * 3 + 1] + 1j * a[:, k * 3 + 2] for k in range(nvec)])
    else:
        y = np.array([a[:, k * 2 + 1] for k in range(nvec)])
    return x, y


_NAME_LINE = re.compile(r"\s*([A-Za-z_][\w.]*)\s*=\s*(.*?)\s*")
_NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")


def read_figures(text, names):
    """Values of the lines "name = number" in text (ngspice's output) for each of names, as a dict.

    Names match exactly (case included); other lines are ignored. Fails on a name missing, a name given twice,
    or a value that is not one plain finite number (e.g. "nan", "1.2 at=3", "failed").
    """
    want = set(names)
    found = {}
    for n, line in enumerate(text.splitlines(), 1):
        m = _NAME_LINE.fullmatch(line)
        if not m or m.group(1) not in want:
            continue
        name, val = m.groups()
        if not _NUMBER.fullmatch(val):
            raise MeasError(f"line {n}: {name} = {val!r} is not a number")
        if name in found:
            raise MeasError(f"line {n}: {name} given twice")
        found[name] = float(val)
    missing = [x for x in names if x not in found]
    if missing:
        raise MeasError(f"missing: {', '.join(missing)}")
    return {x: found[x] for x in names}


def read_code(path, ncodes=8):
    """The tank code in a file of one line "k" (an integer 0 .. ncodes-1; "3" or "3.000000e+00")."""
    lines = [x for x in read_text(path).splitlines() if x.strip()]
    if len(lines) != 1:
        raise MeasError(f"{path}: {len(lines)} lines, expected one")
    tok = lines[0].strip()
    if not _NUMBER.fullmatch(tok):
        raise MeasError(f"{path}: {tok!r} is not a number")
    v = float(tok)
    if v != int(v) or not 0 <= v < ncodes:
        raise MeasError(f"{path}: {tok!r} is not a code 0..{ncodes - 1}")
    return int(v)
