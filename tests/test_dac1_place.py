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


def test_small_case_with_ci1():
    units = placement.read(CASES / "place_small_ci")
    c = placement.centroids(units)
    # Ci1's P units in side columns 0 and 2, both rows: the side's centre (0.5, 1).
    assert c[("P", "ci")] == pytest.approx((0.5, 1.0))
    assert c[("N", "ci")] == pytest.approx((0.5, 1.0))
    assert placement.check(units, [2], nci=4) == []
    # Ci1's count is checked on each side, against the schematic's (half, or none).
    assert any("Pci: 4 Ci1 units, schematic 8" in p for p in placement.check(units, [2], nci=8))
    assert any("Nci: 4 Ci1 units, schematic 0" in p for p in placement.check(units, [2]))


@pytest.mark.parametrize("into", ["ci1_column", "element_column"])
def test_column_with_both_kinds_is_found(into):
    # A Ci1 unit and an element unit swap places (with their twins): each column then holds
    # both kinds, whichever way round, though every count and twin still holds.
    units = placement.read(CASES / "place_small_ci")
    a, b = ((0, 0), (0, 2)) if into == "ci1_column" else ((0, 2), (0, 0))
    units[a], units[b] = units[b], units[a]
    ta, tb = (1 - a[0], 5 - a[1]), (1 - b[0], 5 - b[1])
    units[ta], units[tb] = units[tb], units[ta]
    problems = placement.check(units, [2], nci=4)
    assert any("column 0: element units and Ci1 units" in p for p in problems)
    assert any("column 2: element units and Ci1 units" in p for p in problems)


def test_ci_count_reads_the_schematic(tmp_path):
    f = tmp_path / "a.sp"
    f.write_text("XCP0_0 TOPP BP0 cap\nXCIP_0 CITP CIBP cap\nXCIP_1 CITP CIBP cap\n"
                 "XCIN_0 CITN CIBN cap\nXCIN_1 CITN CIBN cap\n")
    assert placement.ci_count(f) == 2
    f.write_text("XCIP_0 CITP CIBP cap\nXCIP_1 CITP CIBP cap\nXCIN_0 CITN CIBN cap\n")
    with pytest.raises(ValueError):
        placement.ci_count(f)            # unequal sides
    f.write_text("XCP0_0 TOPP BP0 cap\n")
    with pytest.raises(ValueError):
        placement.ci_count(f)            # no Ci1
    with pytest.raises(OSError):
        placement.ci_count(tmp_path / "missing.sp")


def test_built_array_placement():
    # make build draws the layout first (the CI runs make build before make test).
    assert BUILT.is_file(), "build/layout/dac1_array.place is missing: run make build"
    units = placement.read(BUILT)
    nci = placement.ci_count(ROOT / "ip" / "dac1_array.sp")
    # Ci1 = 2 C_tot1: twice the table's N units a side.
    assert nci == 2 * sum(levels_n())
    assert placement.check(units, levels_n(), nci) == []


def test_built_array_slip_is_found():
    assert BUILT.is_file(), "build/layout/dac1_array.place is missing: run make build"
    units = placement.read(BUILT)
    n = levels_n()
    # One P unit given to another element, as a slip in the script would: its twin and the
    # counts no longer agree.
    (r, c), (side, e) = next((k, v) for k, v in sorted(units.items())
                             if v[0] == "P" and v[1] not in ("spare", "ci"))
    units[(r, c)] = (side, (e + 1) % len(n))
    problems = placement.check(units, n, placement.ci_count(ROOT / "ip" / "dac1_array.sp"))
    assert any("twin" in p for p in problems)
    assert any(f"P{e}:" in p for p in problems)
