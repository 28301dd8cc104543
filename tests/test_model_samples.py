"""benches/model.py: which samples run the loop model (loop_samples, sample_index)."""

import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    mod = importlib.util.module_from_spec(spec)
    sys.modules["model_bench"] = mod
    spec.loader.exec_module(mod)
    return mod


def test_the_configuration_reads_ten_loop_samples():
    # qnoise_gain and sndr_peak read 10 samples; quant_thr_mismatch's 30 do not count.
    assert bench().loop_samples() == 10


def rows(tmp_path, name, *samples):
    text = ""
    for fig, n in samples:
        text += f'[[spec]]\nname = "r{len(text)}"\nfigure = "{fig}"\nmin = 0\n' + (f"samples = {n}\n" if n else "")
    (tmp_path / name).write_text(text)
    return str(tmp_path / name)


def test_most_samples_in_both_orders_and_thresholds_left_out(tmp_path, monkeypatch):
    m = bench()
    monkeypatch.setattr(m, "ROOT", tmp_path)
    a = rows(tmp_path, "a.toml", ("model.qnoise_gain_db", 4), ("model.sndr_db", 12), ("model.thr_err_max_mv", 30))
    b = rows(tmp_path, "b.toml", ("model.thr_err_max_mv", 30), ("model.sndr_db", 12), ("model.qnoise_gain_db", 4))
    assert m.loop_samples((a,)) == 12 and m.loop_samples((b,)) == 12
    c = rows(tmp_path, "c.toml", ("model.dr_db", 0), ("loop.err_pct", 40))
    assert m.loop_samples((c,)) == 0
    assert m.loop_samples((c, a)) == 12


def test_garbled_or_missing_rows_fail(tmp_path, monkeypatch):
    m = bench()
    monkeypatch.setattr(m, "ROOT", tmp_path)
    (tmp_path / "bad.toml").write_text("[[spec]\nname = ")
    with pytest.raises(ValueError):
        m.loop_samples(("bad.toml",))
    with pytest.raises(OSError):
        m.loop_samples(("none.toml",))


def test_sample_index():
    m = bench()
    assert m.sample_index("/x/spec/model/tt_sample_17") == 17
    assert m.sample_index("/x/spec/model/tt_sample_3") == 3
    assert m.sample_index("/x/spec/model/tt") is None
    assert m.sample_index("/x/spec/model/ss_cold_sample_x") is None
