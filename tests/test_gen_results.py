"""docs/gen_results.py: the README's results table from a signoff run's values."""

import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "results_run"
spec = importlib.util.spec_from_file_location("gen_results", ROOT / "docs" / "gen_results.py")
gen = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gen)
CONFIGS = [ROOT / "signoff" / "adamod.limits.toml", ROOT / "signoff" / "adamod.toml"]


def table_line(text, name):
    return next(line for line in text.splitlines() if line.startswith(f"| {name} |"))


def test_known_table():
    text = gen.section(CASE, CONFIGS, "", "a test run")
    assert "verdict: SIGNOFF OPEN" in text
    gain = table_line(text, "ota1_gain").split(" | ")
    assert gain[1] == ">= 50 dB" and gain[2] == "67.2" and gain[3] == "51.5" and gain[4] == ""
    assert gain[-1] == "met |"
    # loop_dc_typical has a max: the larger of its two points, with the point named
    assert "0.04 (vin=0.004)" in table_line(text, "loop_dc_typical")
    # a 3sigma row prints mean - 3 sigma and mean + 3 sigma: against a max, the latter
    assert "| 0.0224 (3sigma of 30 samples) |" in table_line(text, "dac1_level_error")


@pytest.mark.parametrize("order", [(0.04, 0.008), (0.008, 0.04)])
def test_worst_of_max_row_in_both_orders(order):
    points = [(value, "tt", "schematic") for value in order]
    assert gen.worst(points, {"name": "x", "max": 0.5})[0] == 0.04
    assert gen.worst(points, {"name": "x", "min": 0.0})[0] == 0.008


def test_pending_row_is_marked():
    text = gen.section(CASE, CONFIGS, "adamod:spec:ota1_gain   a reason\n", "a test run")
    assert table_line(text, "ota1_gain").endswith("| pending |")


def test_garbled_value_fails(tmp_path):
    shutil.copytree(CASE, tmp_path / "run")
    path = tmp_path / "run" / "spec" / "values.csv"
    path.write_text(path.read_text().replace("67.2", "sixty"))
    with pytest.raises(gen.ResultsError):
        gen.section(tmp_path / "run", CONFIGS, "", "a test run")


def test_missing_values_fail(tmp_path):
    shutil.copytree(CASE, tmp_path / "run")
    (tmp_path / "run" / "spec" / "values.csv").unlink()
    with pytest.raises(gen.ResultsError):
        gen.section(tmp_path / "run", CONFIGS, "", "a test run")


def test_markers_needed():
    with pytest.raises(gen.ResultsError):
        gen.replace_section("no markers here", "x")


def test_missed_row(tmp_path):
    shutil.copytree(CASE, tmp_path / "run")
    path = tmp_path / "run" / "spec" / "values.csv"
    path.write_text(path.read_text().replace("51.5", "49.9"))
    text = gen.section(tmp_path / "run", CONFIGS, "", "a test run")
    assert table_line(text, "ota1_gain").endswith("| missed |")


def test_datasheet_rows_margin_and_worst_corner():
    text = gen.datasheet_rows(CASE, CONFIGS, "")
    gain = table_line(text, "ota1_gain").split(" | ")
    # the least of 67.2 (tt) and 51.5 (ss_cold) against a min of 50: margin +1.5 at ss_cold
    assert gain[2] == "51.5 dB" and gain[3] == "ss_cold" and gain[4] == "+1.5 dB"
    dac = table_line(text, "dac1_level_error").split(" | ")
    assert dac[2] == "0.0224 %FS" and dac[4] == "+0.0776 %FS" and dac[5] == "extracted array"
    assert table_line(text, "dr").endswith("| no figure |")
    assert table_line(gen.datasheet_rows(CASE, CONFIGS, "adamod:spec:dr  why\n"), "dr").endswith("| pending |")


def test_power_by_pin(tmp_path):
    run = tmp_path / "spec" / "loop" / "tt_vin_0.4"
    run.mkdir(parents=True)
    run.joinpath("command.log").write_text(
        "power_uw = 334.0\npower_vdda_uw = 250.5\npower_vddd_uw = 60.0\npower_vrefp_uw = 20.0\n"
        "power_vrefn_uw = -1.5\npower_vcm_uw = 5.0\n")
    pins, total = gen.power_by_pin(tmp_path)
    assert total == 334.0 and pins["vdda"] == 250.5 and pins["vrefn"] == -1.5
    run.joinpath("command.log").write_text("power_uw = 334.0\npower_vdda_uw = 250.5\n")
    with pytest.raises(gen.ResultsError):
        gen.power_by_pin(tmp_path)


def test_power_by_block(tmp_path):
    spec = tmp_path / "spec"
    for bench, text in (("ota1", "ota_ua = 80\n"), ("ota2", "ota_ua = 40\n"), ("ladder", "ladder_uw = 9\n"),
                        ("comparator", "comp_uw = 0.5\npreamp_uw = 4\nclkgen_uw = 25\n")):
        (spec / bench / "tt").mkdir(parents=True)
        (spec / bench / "tt" / "run.log").write_text(text)
    rows = gen.power_by_block(tmp_path, 400.0)
    got = {name: uw for name, uw, *_ in rows}
    assert got["OTA1 (with its CMFB)"] == pytest.approx(144.0)
    assert got["15 slice preamps"] == pytest.approx(60.0)
    assert rows[-1][1] == pytest.approx(400 - (144 + 72 + 9 + 60 + 7.5 + 25))
    (spec / "ladder" / "tt" / "run.log").write_text("ladder_ua = 9\n")
    with pytest.raises(gen.ResultsError):
        gen.power_by_block(tmp_path, 400.0)


def test_run_minutes_wall_and_measured_cpu(tmp_path):
    import os
    deck = tmp_path / "ota1" / "tt"
    deck.mkdir(parents=True)
    (deck / "run.sp").write_text("x")
    (deck / "run.log").write_text("gain_db = 70\n")
    os.utime(deck / "run.sp", (1000, 1000))
    os.utime(deck / "run.log", (1120, 1120))          # 2 minutes
    for name, cpu, end in (("tt", "3.5", 1300), ("ss_cold", "1.25", 1150)):
        run = tmp_path / "model" / name
        run.mkdir(parents=True)
        (run / "command.log.cmd").write_text("python3 benches/model.py\n")
        (run / "command.log").write_text(f"dr_db = 88\ncpu_min = {cpu}\n")
        os.utime(run / "command.log.cmd", (1000, 1000))
        os.utime(run / "command.log", (end, end))
    got = gen.run_minutes(tmp_path)
    assert got["ota1"] == (1, pytest.approx(2.0), None)
    assert got["model"][0] == 2 and got["model"][1] == pytest.approx(7.5)
    assert got["model"][2] == pytest.approx(4.75)
    # a command run that printed no cpu_min leaves the bench's CPU unmeasured, not zero
    (tmp_path / "model" / "tt" / "command.log").write_text("dr_db = 88\n")
    assert gen.run_minutes(tmp_path)["model"][2] is None
