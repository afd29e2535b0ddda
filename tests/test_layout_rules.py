import os
import random
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
SCRIPT = os.path.join(ROOT, "scripts", "layout_rules.py")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import layout_rules as lr  # noqa: E402

ACTIV, CONT, PSD, NWELL = (1, 0), (6, 0), (14, 0), (31, 0)
M1, M2, M4, TM2 = (8, 0), (10, 0), (50, 0), (134, 0)
# a contacted ptap at the origin, 1 x 1 um; every layout has it so that Activ is never empty
TIE = [(ACTIV, (0, 0, 1, 1)), (PSD, (-0.2, -0.2, 1.2, 1.2)), (CONT, (0.42, 0.42, 0.58, 0.58))]
RULES = ["lu_b", "m1_wide_space", "m2_wide_space", "m3_wide_space", "m4_wide_space",
         "m5_wide_space", "tm2_wide_space"]


def gds(tmp_path, shapes, tie=True, name="t"):
    """Write the boxes [(layer, (x1, y1, x2, y2) um), ...] into one top cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    for layer, box in (TIE if tie else []) + shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    path = str(tmp_path / f"{name}.gds")
    layout.write(path)
    return path


def counts(path):
    cell, results = lr.check(path)
    assert cell == "t"
    return {rule: len(found) for rule, found in results.items()}


def only(rule=None, n=0):
    return {r: (n if r == rule else 0) for r in RULES}


# ---- LU.b: tie at x 0..1, y 0..1; a 0.3 um N+ square whose far corner is `gap` from it


@pytest.mark.parametrize("gap, n", [(19.5, 0), (20.5, 1)])
def test_lu_b_distance(tmp_path, gap, n):
    assert counts(gds(tmp_path, [(ACTIV, (0.7 + gap, 0, 1 + gap, 0.3))])) == only("lu_b", n)


@pytest.mark.parametrize("step, n", [(13.9, 0), (14.6, 1)])  # 19.66 and 20.65 um diagonally
def test_lu_b_diagonal(tmp_path, step, n):
    box = (0.7 + step, 0.7 + step, 1 + step, 1 + step)
    assert counts(gds(tmp_path, [(ACTIV, box)]))["lu_b"] == n


def test_lu_b_reports_only_the_far_part(tmp_path):
    _, results = lr.check(gds(tmp_path, [(ACTIV, (11, 0, 31, 1))]))
    assert len(results["lu_b"]) == 1
    assert "(21.000, 0.000) to (31.000, 1.000) um" in results["lu_b"][0]


def test_lu_b_nwell_and_untied_ptap(tmp_path):
    inside_nwell = [(ACTIV, (21.5, 0, 22.5, 1)), (NWELL, (20, -2, 24, 3))]
    assert counts(gds(tmp_path, inside_nwell))["lu_b"] == 0
    no_contact = [(ACTIV, (0, 0, 1, 1)), (PSD, (-0.2, -0.2, 1.2, 1.2)), (ACTIV, (6, 0, 7, 1))]
    assert counts(gds(tmp_path, no_contact, tie=False))["lu_b"] == 1


# ---- wide-metal spaces: a line of width `wide` over y 100..100+length, a 0.3 um
# (TopMetal2: 2 um) neighbour at `gap` to its right over a parallel run `run`


def pair(layer, wide, gap, run, length=None, other=0.3):
    length = length or run + 4
    y = 100 + (length - run) / 2
    return [(layer, (0, 100, wide, 100 + length)), (layer, (wide + gap, y, wide + gap + other, y + run))]


CASES = [  # layer, line width, gap, run, expected count, rule
    (M1, 1.0, 0.21, 5, 1, "m1_wide_space"),
    (M1, 1.0, 0.23, 5, 0, "m1_wide_space"),
    (M1, 0.3, 0.19, 5, 0, "m1_wide_space"),     # narrow line at the small space
    (M1, 0.31, 0.19, 5, 1, "m1_wide_space"),    # just wider than 0.3
    (M1, 1.0, 0.19, 0.99, 0, "m1_wide_space"),  # run under 1 um
    (M1, 1.0, 0.19, 1.01, 1, "m1_wide_space"),
    (M1, 12, 0.59, 11, 1, "m1_wide_space"),     # 10 um case applies on Metal1 (M1.f)
    (M1, 12, 0.61, 11, 0, "m1_wide_space"),
    (M1, 12, 0.59, 9.9, 0, "m1_wide_space"),
    (M1, 9.9, 0.59, 11, 0, "m1_wide_space"),
    (M1, 12, 0.21, 11, 2, "m1_wide_space"),     # breaks both cases, counted per case
    (M2, 1.0, 0.23, 5, 1, "m2_wide_space"),
    (M2, 1.0, 0.25, 5, 0, "m2_wide_space"),
    (M2, 0.39, 0.22, 5, 0, "m2_wide_space"),
    (M2, 0.40, 0.22, 5, 1, "m2_wide_space"),
    (M2, 1.0, 0.22, 0.99, 0, "m2_wide_space"),
    (M2, 12, 0.59, 11, 1, "m2_wide_space"),
    (M2, 12, 0.61, 11, 0, "m2_wide_space"),
    (M4, 1.0, 0.23, 5, 1, "m4_wide_space"),
    (M4, 1.0, 0.25, 5, 0, "m4_wide_space"),
    (M4, 12, 0.59, 11, 1, "m4_wide_space"),
    (M4, 12, 0.61, 11, 0, "m4_wide_space"),
]


@pytest.mark.parametrize("layer, wide, gap, run, n, rule", CASES)
def test_wide_space(tmp_path, layer, wide, gap, run, n, rule):
    assert counts(gds(tmp_path, pair(layer, wide, gap, run))) == only(rule, n)


@pytest.mark.parametrize("wide, gap, run, n", [
    (6, 4.9, 60, 1), (6, 5.1, 60, 0), (5, 4, 60, 0), (6, 4.9, 49, 0), (6, 4.9, 51, 1)])
def test_topmetal2_wide_space(tmp_path, wide, gap, run, n):
    shapes = pair(TM2, wide, gap, run, other=2)
    assert counts(gds(tmp_path, shapes)) == only("tm2_wide_space", n)


@pytest.mark.parametrize("gap, n", [(0.23, 1), (0.25, 0)])
def test_same_polygon_and_two_wide_lines(tmp_path, gap, n):
    # a U: wide arm at x 0..1, 0.2 um bottom, narrow arm at `gap` beside the wide arm
    u_shape = [(M2, (0, 0, 1, 10)), (M2, (0, 0, 1.4 + gap, 0.2)), (M2, (1 + gap, 0, 1.2 + gap, 10))]
    assert counts(gds(tmp_path, u_shape))["m2_wide_space"] == n
    # two wide lines: one gap, reported once
    two = [(M2, (0, 0, 1, 10)), (M2, (1 + gap, 0, 2 + gap, 10))]
    assert counts(gds(tmp_path, two))["m2_wide_space"] == n


def test_violation_location(tmp_path):
    _, results = lr.check(gds(tmp_path, pair(M1, 1.0, 0.21, 5)))
    (text,) = results["m1_wide_space"]
    assert "space 0.210 um < 0.22 um" in text
    assert "(1.000, 102.000) to (1.210, 107.000) um" in text


# ---- inputs that can't be checked


def bad_inputs(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(random.Random(7).randbytes(4096))
    no_activ = gds(tmp_path, [(M1, (0, 0, 1, 1))], tie=False, name="noactiv")
    layout = db.Layout()
    layout.create_cell("a").shapes(layout.layer(*ACTIV)).insert(db.DBox(0, 0, 1, 1))
    layout.create_cell("b").shapes(layout.layer(*ACTIV)).insert(db.DBox(0, 0, 1, 1))
    two_tops = str(tmp_path / "two.gds")
    layout.write(two_tops)
    empty = str(tmp_path / "empty.gds")
    db.Layout().write(empty)
    return [str(tmp_path / "missing.gds"), str(garbled), no_activ, two_tops, empty]


def test_bad_inputs_raise(tmp_path):
    for path in bad_inputs(tmp_path):
        with pytest.raises(lr.CheckError):
            lr.check(path)


def run(*paths):
    return subprocess.run([sys.executable, SCRIPT, *paths], capture_output=True, text=True, timeout=60)


def test_script_exit_codes(tmp_path):
    clean = run(gds(tmp_path, pair(M2, 1.0, 0.25, 5)))
    assert clean.returncode == 0, clean.stderr
    assert clean.stdout.splitlines() == [f"t.{r} = 0" for r in RULES]

    bad = run(gds(tmp_path, pair(TM2, 6, 4.9, 60, other=2)))
    assert bad.returncode == 1
    assert "t.tm2_wide_space = 1" in bad.stdout.splitlines()
    assert "t.tm2_wide_space: space 4.900 um < 5 um" in bad.stdout

    for path in bad_inputs(tmp_path):
        failed = run(path)
        assert failed.returncode == 2 and "ERROR" in failed.stderr, path
    assert run(gds(tmp_path, pair(M2, 1.0, 0.25, 5)), str(tmp_path / "missing.gds")).returncode == 2
