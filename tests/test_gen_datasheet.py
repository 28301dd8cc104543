"""docs/gen_datasheet.py: the datasheet's generated sections."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("gen_datasheet", ROOT / "docs" / "gen_datasheet.py")
ds = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ds)


def test_replace_keeps_the_rest():
    begin, end = ds.marker("rows")
    text = f"head\n{begin}\nold\n{end}\ntail\n"
    out = ds.replace(text, "rows", "new")
    assert out.startswith("head\n") and out.endswith("tail\n") and "new" in out and "old" not in out


def test_replace_needs_its_markers():
    begin, end = ds.marker("rows")
    with pytest.raises(ds.gen.ResultsError):
        ds.replace("no markers", "rows", "x")
    with pytest.raises(ds.gen.ResultsError):
        ds.replace(f"{end}\n{begin}\n", "rows", "x")


def test_noise_section_needs_every_corner(tmp_path):
    run = tmp_path / "spec" / "model" / "tt"
    run.mkdir(parents=True)
    run.joinpath("command.log").write_text("ktc_int1_v2 = 1e-10\n")
    with pytest.raises(ds.gen.ResultsError):
        ds.noise_section(tmp_path, "a test run")


def test_main_needs_a_label(tmp_path):
    assert ds.main(["gen_datasheet.py", str(tmp_path)]) == 1


def test_glance_keeps_only_its_rows():
    case = ROOT / "tests" / "cases" / "results_run"
    configs = [ROOT / "signoff" / "adamod.limits.toml", ROOT / "signoff" / "adamod.toml"]
    text = ds.glance_section(case, configs, "", "a test run")
    names = [line.split(" | ")[0].lstrip("| ") for line in text.splitlines()[4:]]
    assert "ota1_gain" in names and "dac1_level_error" in names and "ota1_out_cm_phi2" not in names


def test_reference_pins_count_by_size_and_the_total_must_agree(tmp_path):
    got = ds.counted({"vdda": 300.0, "vddd": 20.0, "vrefp": 18.0, "vrefn": -5.0, "vcm": -0.1})
    assert got == {"vdda": 300.0, "vddd": 20.0, "vrefp": 18.0, "vrefn": 5.0, "vcm": 0.1}
    run = tmp_path / "spec" / "loop" / "tt_vin_0.4"
    run.mkdir(parents=True)
    pins = "power_vdda_uw = 300\npower_vddd_uw = 20\npower_vrefp_uw = 18\npower_vrefn_uw = -5\npower_vcm_uw = -0.1\n"
    run.joinpath("command.log").write_text("power_uw = 332.9\n" + pins)   # the signed sum: refused
    with pytest.raises(ds.gen.ResultsError):
        ds.power_section(tmp_path, "x")
