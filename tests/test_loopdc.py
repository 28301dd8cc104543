"""Known answers and bad inputs for measure.loopdc (the loop's err_pct)."""

import numpy as np
import pytest

from measure import loopdc

ROOT = loopdc.ROOT
T0, TCLK = 2e-6, 781.25e-9


def write_run(folder, codes, vin, ncyc=200, glitch=None, first=21):
    """A run folder as benches/loop.sp leaves it: codes[n-1] is y of cycle n, held from mid-cycle."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.log").write_text(f"loop_t0 = {T0:e}\nloop_tclk = {TCLK:e}\nloop_vin = {vin:e}\nloop_ncyc = {ncyc:e}\nloop_first = {first:e}\n")
    lines = [" time " + " ".join(f"ya{k}" for k in range(8, -1, -1))]
    for n, code in enumerate(codes, 1):
        word = code & 0x1FF
        bits = [(word >> k) & 1 for k in range(8, -1, -1)]
        for t in (T0 + (n - 1 + 0.5) * TCLK + 1e-10, T0 + (n - 1 + 0.99) * TCLK):
            levels = [0.5 if glitch == n else b for b in bits]
            lines.append(f" {t:.9e} " + " ".join(str(v) for v in levels))
    (folder / "loop_y.txt").write_text("\n".join(lines) + "\n")
    return folder


def codes_with_mean(mean, low, count=200):
    """Codes low and low+1 mixed so that cycles 21..200 average exactly mean."""
    used = count - 20
    high = int(round((mean - low) * used))
    return [0] * 20 + [low + 1] * high + [low] * (used - high)


def test_known_answer_exact(tmp_path):
    folder = write_run(tmp_path / "exact", codes_with_mean(55.6, 55), 0.4)
    err, mean_fs, count = loopdc.err_pct(folder, 139)
    assert count == 180
    assert mean_fs == pytest.approx(0.4, abs=1e-12)
    assert err == pytest.approx(0.0, abs=1e-9)


def test_factor_two_and_sign(tmp_path):
    codes = codes_with_mean(55.6, 55)
    assert loopdc.err_pct(write_run(tmp_path / "half", codes, 0.2), 139)[0] == pytest.approx(20.0, abs=1e-9)
    assert loopdc.err_pct(write_run(tmp_path / "neg", codes, -0.4), 139)[0] == pytest.approx(80.0, abs=1e-9)


def test_negative_codes_twos_complement(tmp_path):
    folder = write_run(tmp_path / "neg", [0] * 20 + [-97] * 180, -0.7)
    err, mean_fs, _ = loopdc.err_pct(folder, 139)
    assert mean_fs == pytest.approx(-97 / 139)
    assert err == pytest.approx(abs(-97 / 139 + 0.7) * 100)


def test_first_twenty_cycles_discarded(tmp_path):
    folder = write_run(tmp_path / "skip", [139] * 20 + [0] * 180, 0.0)
    assert loopdc.err_pct(folder, 139)[0] == pytest.approx(0.0, abs=1e-12)


def test_bit_between_levels_fails(tmp_path):
    folder = write_run(tmp_path / "mid", codes_with_mean(55.6, 55), 0.4, glitch=50)
    with pytest.raises(loopdc.LoopError, match="neither 0 nor 1"):
        loopdc.err_pct(folder, 139)


def test_short_waveform_fails(tmp_path):
    folder = write_run(tmp_path / "short", codes_with_mean(55.6, 55)[:150], 0.4)
    with pytest.raises(loopdc.LoopError, match="ends at"):
        loopdc.err_pct(folder, 139)


def test_missing_and_garbled_inputs_fail(tmp_path):
    with pytest.raises(loopdc.LoopError, match="missing"):
        loopdc.err_pct(tmp_path, 139)
    with pytest.raises(loopdc.LoopError, match="not numbers"):
        loopdc.err_pct(ROOT / "tests" / "cases" / "loopdc_garbled", 139)
    folder = write_run(tmp_path / "nolog", codes_with_mean(55.6, 55), 0.4)
    (folder / "run.log").write_text("loop_t0 = 2e-6\n")
    with pytest.raises(loopdc.LoopError, match="loop_tclk"):
        loopdc.err_pct(folder, 139)


def test_main_exit_codes(tmp_path, capsys):
    assert loopdc.main(["loopdc", str(tmp_path)]) == 1
    folder = write_run(tmp_path / "ok", codes_with_mean(55.6, 55), 0.4)
    assert loopdc.main(["loopdc", str(folder)]) == 0
    assert "err_pct = " in capsys.readouterr().out
