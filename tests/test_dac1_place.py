"""Tests of layout/placement.py, the check of the first DAC array's placement."""

import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import placement  # noqa: E402

CASES = ROOT / "tests" / "cases"
BUILT = ROOT / "build" / "layout" / "dac1_array.place"


def levels_n():
    return json.loads((ROOT / "design" / "levels" / "levels.json").read_text())["n"]


def test_small_case_known_centroid():
    units = placement.read(CASES / "place_small")
    c = placement.centroids(units)
    # P0 at (0, 0) and (1, 2): rows 0 and 1, side columns 0 and 1.
    assert c[("P", 0)] == pytest.approx((0.5, 0.5))
    # Its twins at (1, 3) and (0, 1): the same centroid on the N side.
    assert c[("N", 0)] == pytest.approx((0.5, 0.5))
    assert placement.check(units, [2]) == []


def test_small_case_counts_are_checked():
    units = placement.read(CASES / "place_small")
    assert any("n_0 = 3" in p for p in placement.check(units, [3]))


@pytest.mark.parametrize("moved", ["rows", "columns"])
def test_off_centre_element_is_found_either_way(moved):
    # The element's two units on one side in one row (or one side column): 0.5 slots off.
    units = placement.read(CASES / "place_small")
    if moved == "rows":
        units[(0, 2)], units[(1, 2)] = ("P", 0), ("P", "spare")
        units[(1, 1)], units[(0, 1)] = ("N", 0), ("N", "spare")
    else:
        units[(1, 0)], units[(1, 2)] = ("P", 0), ("P", "spare")
        units[(0, 3)], units[(0, 1)] = ("N", 0), ("N", "spare")
    problems = placement.check(units, [2], tol=0.25)
    assert any("centroid" in p for p in problems)
    assert placement.check(units, [2], tol=0.5) == []


def test_garbled_and_missing_inputs_fail():
    with pytest.raises(ValueError):
        placement.read(CASES / "place_garbled")
    with pytest.raises(OSError):
        placement.read(CASES / "no_such_placement")


def test_built_array_placement():
    # make build draws the layout first (the CI runs make build before make test).
    assert BUILT.is_file(), "build/layout/dac1_array.place is missing: run make build"
    units = placement.read(BUILT)
    assert placement.check(units, levels_n()) == []


def test_built_array_slip_is_found():
    assert BUILT.is_file(), "build/layout/dac1_array.place is missing: run make build"
    units = placement.read(BUILT)
    n = levels_n()
    # One P unit given to another element, as a slip in the script would: its twin and the
    # counts no longer agree.
    (r, c), (side, e) = next((k, v) for k, v in sorted(units.items()) if v[0] == "P" and v[1] != "spare")
    units[(r, c)] = (side, (e + 1) % len(n))
    problems = placement.check(units, n)
    assert any("twin" in p for p in problems)
    assert any(f"P{e}:" in p for p in problems)
