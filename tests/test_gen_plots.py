"""docs/gen_plots.py: the datasheet curves' reader."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "docs"))
import gen_plots  # noqa: E402

CASES = ROOT / "tests" / "cases" / "curves"


def test_reads_a_good_file_and_finds_the_peak():
    d = gen_plots.load_curves(CASES / "good.json")
    assert gen_plots.peak_sndr(d) == (-6, 79.0)
    # the peak is found wherever it lies: reversed order gives the same answer
    d["level_dbfs"] = d["level_dbfs"][::-1]
    d["curve"]["sndr_db"] = d["curve"]["sndr_db"][::-1]
    assert gen_plots.peak_sndr(d) == (-6, 79.0)


@pytest.mark.parametrize("name", ["short.json", "garbled.json", "missing.json"])
def test_bad_files_fail(name):
    with pytest.raises(gen_plots.CurveError):
        gen_plots.load_curves(CASES / name)


def test_a_missing_corner_fails_the_script(tmp_path):
    (tmp_path / "spec" / "model" / "tt").mkdir(parents=True)
    (tmp_path / "spec" / "model" / "tt" / "curves.json").write_text((CASES / "good.json").read_text())
    assert gen_plots.main([str(tmp_path), "--label", "test", "--out", str(tmp_path)]) == 1
