"""Tests of review R8's record (funl_meas.r8_record): the worst sample in both orders, a sample's header and
seed, the samples of a detcomp run, and the command line; missing or garbled input fails."""
import pytest

from funl_meas import r8_record as r8
from funl_meas.ngdata import MeasError


def sample(corner, seed, x):
    return dict(corner=corner, seed=seed, offset_steps=x)


def test_worst_sample_both_orders_and_sign():
    a, b = sample("tt", 3, 0.21), sample("ss_hot", 7, -0.35)
    assert r8.worst_sample([a, b]) is b          # the larger magnitude, negative
    assert r8.worst_sample([b, a]) is b
    c = sample("ff_cold", 2, 0.5)
    assert r8.worst_sample([a, b, c])["seed"] == 2
    assert r8.worst_sample([c, b, a])["seed"] == 2


def test_worst_sample_bad_fails():
    with pytest.raises(MeasError):
        r8.worst_sample([])
    with pytest.raises(MeasError):
        r8.worst_sample([sample("tt", 1, 0.1), sample("tt", 2, float("nan"))])
    with pytest.raises(MeasError):
        r8.worst_sample([sample("tt", 1, None)])


DECK = "* run at ss_hot\n.param MC_MM_SWITCH=1\n.option seed=17 \n.temp 105\n.param vdd=1.62\n" \
       ".include cells.spice\n.subckt x a\n.ends\n.option seed=99\n"


def test_header_from_deck_known():
    head, seed = r8.header_from_deck(DECK)
    assert seed == 17                              # the header's, not a later line's
    assert head.rstrip().endswith(".param vdd=1.62")
    assert "cells.spice" not in head


@pytest.mark.parametrize("bad", [
    DECK.replace(".include cells.spice\n", ""),            # no end of header
    DECK.replace(".option seed=17 \n", ""),                # no seed
    DECK.replace(".param MC_MM_SWITCH=1", ".option seed=3"),  # two seeds
    DECK.replace(".temp 105\n", ""),                       # no .temp
])
def test_header_from_deck_bad_fails(bad):
    with pytest.raises(MeasError):
        r8.header_from_deck(bad)


def write_sample(base, corner, k, seed, x, log_extra=""):
    d = base / "spec" / "detcomp" / f"{corner}_sample_{k}"
    d.mkdir(parents=True)
    (d / "run.sp").write_text(DECK.replace("seed=17", f"seed={seed}"))
    (d / "run.log").write_text(f"det_step_mv = 40.0\noffset_mv = {40 * x}\noffset_steps = {x}\n{log_extra}")


def test_worst_sample_both_orders():
    a = dict(corner="tt", seed=1, offset_steps=-0.2)
    b = dict(corner="tt", seed=2, offset_steps=0.3)
    c = dict(corner="tt", seed=3, offset_steps=0.3)
    assert r8.worst_sample([a, b])["seed"] == 2                 # a positive worst after a negative
    assert r8.worst_sample([b, a])["seed"] == 2                 # and before it
    assert r8.worst_sample([b, c])["seed"] == 2                 # a tie: the first
    with pytest.raises(MeasError):
        r8.worst_sample([])
    with pytest.raises(MeasError):
        r8.worst_sample([dict(corner="tt", seed=4, offset_steps=float("nan"))])


def test_detcomp_samples_known_and_missing(tmp_path):
    write_sample(tmp_path, "tt", 1, 1, 0.05)
    write_sample(tmp_path, "tt", 2, 2, -0.2)
    rows = r8.detcomp_samples(str(tmp_path), "tt", 2)
    assert [(r["seed"], r["offset_steps"]) for r in rows] == [(1, 0.05), (2, -0.2)]
    assert r8.worst_sample(rows)["seed"] == 2
    with pytest.raises(MeasError, match="sample 3"):
        r8.detcomp_samples(str(tmp_path), "tt", 3)          # a sample missing
    write_sample(tmp_path, "ss_hot", 1, 1, 0.1, log_extra="offset_steps = 0.3\n")
    with pytest.raises(MeasError, match="twice"):
        r8.detcomp_samples(str(tmp_path), "ss_hot", 1)      # a garbled log


def test_record_usage_fails(capsys):
    assert r8.main(["--record", "x.md"]) == 1
    assert r8.main(["--record", "x.md", "--samples", "0", "--corners", "tt"]) == 1
    assert r8.main(["--record", "x.md", "--samples", "two", "--corners", "tt"]) == 1
    assert r8.main(["--record", "x.md", "--samples", "2", "--corners", "tt", "--jobs", "0"]) == 1
    assert r8.main(["--record", "x.md", "--samples", "2", "--corners", "tt", "--cores", "2"]) == 1


    assert r8.main(["--record-r8", "x.md", "--samples", "2", "--corners", "tt"]) == 1
    assert "=" not in capsys.readouterr().out
