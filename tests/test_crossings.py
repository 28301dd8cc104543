"""crossings/run.py: a figure outside its limits fails, a missing one is no value, a corner left
out is not run (none of them reads as met); the worst value is the one of least margin, in
either order; every block bench of the crossings has rows to judge."""
import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("crossings_run", Path(__file__).resolve().parents[1] / "crossings" / "run.py")
run = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(run)

LIMITS = {"a_max": {"name": "a_max", "max": 0.5, "unit": "%FS"},
          "b_min": {"name": "b_min", "min": 60, "unit": "deg"},
          "c_win": {"name": "c_win", "min": 0.8, "max": 1.0, "unit": "V"}}


def body(lines):
    return {line.split("|")[1].strip(): line for line in lines
            if line.startswith("| ") and not line.startswith("| corner")}


def test_table_judges_each_corner():
    found = {("a_max", "x"): [0.1, 0.2], ("b_min", "x"): [70.0], ("c_win", "x"): [0.9],
             ("a_max", "y"): [0.6], ("b_min", "y"): [70.0], ("c_win", "y"): [0.9],
             ("a_max", "z"): [0.1], ("c_win", "z"): [0.9]}
    rows = body(run.table("t", ["x", "y", "z", "w"], found, ["x", "y", "z"], ["a_max", "b_min", "c_win"], LIMITS))
    assert rows["x"].rstrip().endswith("| met |") and "| 0.2 |" in rows["x"]
    assert rows["y"].rstrip().endswith("| FAILED |") and "0.6" in rows["y"]
    assert "no value" in rows["z"] and rows["z"].rstrip().endswith("| FAILED |")
    assert rows["w"].rstrip().endswith("| not run |")


def test_worst_is_least_margin_in_both_orders():
    assert run.worst([0.1, 0.4], LIMITS["a_max"]) == 0.4
    assert run.worst([0.4, 0.1], LIMITS["a_max"]) == 0.4
    assert run.worst([70.0, 61.0], LIMITS["b_min"]) == 61.0
    assert run.worst([61.0, 70.0], LIMITS["b_min"]) == 61.0
    # a window: the side nearer its limit, low or high
    assert run.worst([0.82, 0.95], LIMITS["c_win"]) == 0.82
    assert run.worst([0.97, 0.85], LIMITS["c_win"]) == 0.97
    assert not run.judge(1.01, LIMITS["c_win"]) and not run.judge(0.79, LIMITS["c_win"])
    assert run.judge(0.8, LIMITS["c_win"])
    with pytest.raises(run.CrossingsError):
        run.worst([], LIMITS["a_max"])


def test_corner_names_and_bench_rows_from_the_configuration():
    names = run.corner_names()
    assert "tt_1v71_0c" in names and len(names) == len(set(names)) == 12
    limits = run.rows()
    for bench, _, _ in run.BENCHES:
        if bench in run.LOGGED:
            continue
        assert run.bench_rows(bench, limits), f"no row to judge for {bench}"
    # sample rows (statistics over mismatch) are not judged at a nominal crossing
    assert "dac1_level_error" not in run.bench_rows("dac1", limits)
    extra = run.rows((run.LOGGED["dac1"][0],))
    assert set(run.LOGGED["dac1"][1]) <= set(extra)


def test_values_read_and_garbled_fails(tmp_path):
    spec = tmp_path / "spec"
    spec.mkdir()
    (spec / "values.csv").write_text("row,where,value,unit,netlist\nloop_dc,tt_1v71_0c vin=0.4,0.2,%FS,schematic\n")
    assert run.judged_values(tmp_path, "tt_1v71_0c") == {"loop_dc": [0.2]}
    assert run.judged_values(tmp_path / "none", "tt") == {}
    (spec / "values.csv").write_text("row,where,value,unit,netlist\nloop_dc,tt_1v71_0c,x,%FS,schematic\n")
    with pytest.raises(run.CrossingsError):
        run.judged_values(tmp_path, "tt_1v71_0c")


def test_logged_values(tmp_path):
    folder = tmp_path / "spec" / "dac1" / "c1"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("level_err_pct = 2.5e-03\nnoise\nnonprop_max_ff = 0.06\nbad = x\n")
    got = run.logged_values(tmp_path, "dac1")
    assert got == {"level_err_pct": [0.0025], "nonprop_max_ff": [0.06]}
    assert run.logged_values(tmp_path / "none", "dac1") == {}


def test_rows_at_the_jobs_points_only():
    limits = {"stair": {"name": "stair", "figure": "quant.stair_nonmono", "max": 0, "at": {"mode": 1}},
              "search": {"name": "search", "figure": "quant.thr_err_max_mv", "max": 5,
                         "at": {"mode": 0, "dcm": [-0.1, 0, 0.1]}},
              "any": {"name": "any", "figure": "quant.v2_unsettled_mv", "max": 1},
              "other": {"name": "other", "figure": "loop.err_pct", "max": 0.5, "at": {"vin": 0.4}}}
    at = ["--at", "mode=0", "--at", "dcm=0"]
    assert run.bench_rows("quant", limits, at) == ["search", "any"]
    assert run.bench_rows("quant", limits, ["--at", "mode=1"]) == ["stair", "any"]
    # dcm off the row's list: the search row is not the job's
    assert run.bench_rows("quant", limits, ["--at", "mode=0", "--at", "dcm=0.05"]) == ["any"]
    # no points: every row of the bench
    assert run.bench_rows("quant", limits) == ["stair", "search", "any"]
    assert run.job_points(["--at", "vin=-0.7", "--at", "NOVER=40"]) == {"vin": -0.7, "nover": 40.0}


@pytest.mark.parametrize("extra", [["--at"], ["--at", "mode"], ["--at", "mode=zero"]])
def test_garbled_points_fail(extra):
    with pytest.raises(run.CrossingsError):
        run.job_points(extra)


def test_real_configuration_quant_and_loop_rows():
    limits = run.rows()
    quant = run.bench_rows("quant", limits, ["--at", "mode=0", "--at", "dcm=0"])
    assert "quant_thr_err" in quant and "quant_staircase" not in quant
    loop = run.bench_rows("loop", limits, ["--at", "vin=0.4"])
    assert "loop_dc" in loop and "loop_dc_typical" not in loop


def test_row_of_line():
    assert run.row_of_line("row loop_dc, met on the schematic: 0.016 %FS") == "loop_dc"
    assert run.row_of_line("row quant_staircase, not measured: 1 of 1 runs gave no value") == "quant_staircase"
    assert run.row_of_line("Not a sign-off.") is None


def test_job_commits(tmp_path):
    (tmp_path / "a").mkdir()
    (tmp_path / "b").mkdir()
    (tmp_path / "c").mkdir()
    (tmp_path / "a" / "job.commit").write_text("abc1234\n")
    (tmp_path / "b" / "job.commit").write_text("def5678+changes\n")
    assert run.job_commits([tmp_path / "a", tmp_path / "a"]) == ["abc1234"]
    assert run.job_commits([tmp_path / "b", tmp_path / "a", tmp_path / "c"]) == \
        ["abc1234", "def5678+changes", "not recorded"]
    assert run.head_commit() != ""
