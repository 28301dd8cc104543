"""crossings/run.py's table: a figure over its limit fails, a missing one is no value,
a corner left out is not run (none of them reads as met)."""
import importlib.util
from pathlib import Path

SPEC = importlib.util.spec_from_file_location("crossings_run", Path(__file__).resolve().parents[1] / "crossings" / "run.py")
run = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(run)


def test_table_judges_each_corner():
    found = {("loop_dc", "a"): 0.1, ("loop_wrong_side", "a"): 1.0, ("power", "a"): 400.0,
             ("model_agreement", "a"): 0.2,
             ("loop_dc", "b"): 0.6, ("loop_wrong_side", "b"): 1.0, ("power", "b"): 400.0,
             ("model_agreement", "b"): 0.2,
             ("loop_dc", "c"): 0.1, ("power", "c"): 400.0, ("model_agreement", "c"): 0.2}
    lines = run.table("t", ["a", "b", "c", "d"], found, ["a", "b", "c"])
    rows = {line.split("|")[1].strip(): line for line in lines if line.startswith("| ") and not line.startswith("| corner")}
    assert rows["a"].rstrip().endswith("| met |")
    assert rows["b"].rstrip().endswith("| FAILED |") and "0.6" in rows["b"]
    assert "no value" in rows["c"] and rows["c"].rstrip().endswith("| FAILED |")
    assert rows["d"].rstrip().endswith("| not run |")
    # the overload table judges only its own rows: no model figure is needed there
    over = run.table("o", ["a"], {("loop_dc", "a"): 0.1, ("loop_wrong_side", "a"): 1.0}, ["a"], run.OVERLOAD_ROWS)
    assert over[-1].rstrip().endswith("| met |")


def test_corner_names_read_from_the_configuration():
    names = run.corner_names()
    assert "tt_1v71_0c" in names and len(names) == len(set(names)) == 12


def test_values_read_through_the_results_reader_and_garbled_fails(tmp_path):
    import pytest
    spec = tmp_path / "spec"
    spec.mkdir()
    (spec / "values.csv").write_text("row,where,value,unit,netlist\nloop_dc,tt_1v71_0c vin=0.4,0.2,%FS,schematic\n")
    assert run.values(tmp_path, ["tt_1v71_0c"]) == {("loop_dc", "tt_1v71_0c"): 0.2}
    assert run.values(tmp_path / "none", ["tt"]) == {}
    (spec / "values.csv").write_text("row,where,value,unit,netlist\nloop_dc,tt_1v71_0c,x,%FS,schematic\n")
    with pytest.raises(SystemExit):
        run.values(tmp_path, ["tt_1v71_0c"])
