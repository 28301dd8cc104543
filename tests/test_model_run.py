"""The loop model's runner (model/run.py): the model compiled by Verilator writes what the same
source writes in Icarus, a DC input comes out as its mean, and a garbled parameter file, a
failed compile or a missing Verilator raise."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "model"))
import run as loopmodel  # noqa: E402
from measure.spectrum import decode  # noqa: E402

UNI = [(2 * j - 15) / 15 for j in range(16)]
T_UNI = [(2 * j - 14) / 15 for j in range(15)]      # thresholds midway between the levels


def records():
    """A tone with mismatched weights and offsets (bubbles where the offsets cross), a noisy
    tone and a DC level: every path of the model's loop."""
    w = [1 / 15 * (1 + 0.01 * ((-1) ** i)) for i in range(15)]
    o = [0.0] * 15
    o[3], o[4] = 0.09, -0.09                        # thresholds 3 and 4 out of order
    return [loopmodel.Record(amp=0.5, bin=7, t=T_UNI, w1=w, o=o, nsamp=2048, nwarm=64),
            loopmodel.Record(amp=0.01, bin=3, t=T_UNI, w1=[1 / 15] * 15, sigma=1e-3, seed=5,
                             nsamp=2048, nwarm=64),
            loopmodel.Record(amp=0.0, dc=-0.3, bin=1, t=T_UNI, w1=[1 / 15] * 15, nsamp=2048, nwarm=64)]


def test_verilator_and_icarus_write_the_same_files(tmp_path):
    recs = records()
    params = tmp_path / "model.txt"
    params.write_text(f"{len(recs)}\n" + "\n".join(r.line() for r in recs) + "\n")
    exe = loopmodel.compile_model(tmp_path / "vl")
    vvp = tmp_path / "iv.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(loopmodel.SOURCE)], check=True)
    outs = {}
    for name, cmd in (("vl", [str(exe)]), ("iv", ["vvp", "-n", str(vvp)])):
        files = [tmp_path / f"{name}_{kind}.txt" for kind in ("out", "therm", "v2")]
        subprocess.run(cmd + [f"+params={params}", f"+out={files[0]}", f"+therm={files[1]}",
                              f"+v2={files[2]}"], check=True, capture_output=True)
        outs[name] = [f.read_bytes() for f in files]
    assert all(len(x) > 1000 for x in outs["vl"])
    assert outs["vl"] == outs["iv"]


def test_dc_input_comes_out_as_its_mean(tmp_path):
    # A second-order loop's decoded mean over N samples is the input within about its
    # integrators' swing / N: -0.3 FS within 0.005 (a swapped sign gives +0.3, a factor of two
    # -0.6 or -0.15).
    got = loopmodel.run([records()[2]], procs=1, workdir=tmp_path)
    codes, peak = got[0]
    assert len(codes) == 2048
    assert abs(np.mean(decode(codes, UNI)) + 0.3) < 0.005
    assert 0 < peak < 2


def test_garbled_parameter_file_raises(tmp_path):
    params = tmp_path / "bad.txt"
    params.write_text("2\n2048 64 0.0 0.5 nonsense\n")
    with pytest.raises(RuntimeError, match="garbled or short"):
        loopmodel.run_file(params, tmp_path / "out.txt")


def test_record_of_the_wrong_length_raises():
    with pytest.raises(ValueError):
        loopmodel.Record(amp=0.1, bin=3, t=T_UNI[:14], w1=[1 / 15] * 15).line()


def test_missing_verilator_raises(tmp_path, monkeypatch):
    monkeypatch.setattr(loopmodel.shutil, "which", lambda name: None)
    with pytest.raises(RuntimeError, match="Verilator"):
        loopmodel.compile_model(tmp_path)


def test_failed_compile_raises(tmp_path, monkeypatch):
    bad = tmp_path / "broken.sv"
    bad.write_text("module adamod_loop; initial begin x = ; end endmodule\n")
    monkeypatch.setattr(loopmodel, "SOURCE", bad)
    with pytest.raises(RuntimeError, match="verilator failed"):
        loopmodel.compile_model(tmp_path / "c")
