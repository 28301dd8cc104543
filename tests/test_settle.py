"""Known answers and bad inputs for measure.settle (startup.bias_settle_us).

The hand-written run folders in tests/cases/settle_*/ share one run.log: ramps of 1 us
(fast) and 2 us (slow), 8 us after the ramp, a 1 us clock period. Every current ends at
2.5 uA, so the band is 2.5 +- 0.125 uA.
  settle_known       fast: 5.0 uA at the ramp's end, 3.125 uA at 3 us, 2.5 uA at 4 us:
                     enters the band at 3.8 us, 2.8 us after the ramp.  slow: 2.0 uA at
                     the ramp's end (2 us), 2.5 uA at 3 us: an undershoot that enters the
                     band at 2.75 us, 0.75 us after the ramp.
  settle_slow_later  the same two shapes with the ramps swapped (fast 0.75 us, slow 2.8 us)
  settle_late        fast: in the band from 2 us, 3.0 uA at 7 us, back at 8 us: leaves the
                     band for the last time at 7.75 us, 6.75 us after the ramp
  settle_dead        fast: the core never starts (0.1 pA)
  settle_startup_on  slow: the start-up branch still carries 0.1 uA at the end
  settle_missing     no startup_slow.txt
  settle_garbled     a line of startup_slow.txt cut by a message
"""

from pathlib import Path

import numpy as np
import pytest

from measure import settle

CASES = Path(__file__).resolve().parent / "cases"


def figures(lines):
    """The printed 'name = value' lines as a dict of floats."""
    found = {}
    for line in lines:
        name, value = line.split(" = ")
        found[name] = float(value)
    return found


def copy_case(name, folder, change=None):
    """A copy of a case in folder; change(ramp, data) may alter each ramp's columns."""
    folder.mkdir(parents=True, exist_ok=True)
    source = CASES / name
    (folder / "run.log").write_text((source / "run.log").read_text())
    for ramp in settle.RAMPS:
        path = source / f"startup_{ramp}.txt"
        if not path.is_file():
            continue
        data = np.loadtxt(path, skiprows=1)
        if change:
            change(ramp, data)
        lines = [" ".join(settle.COLUMNS)] + [" ".join(f"{v:.10e}" for v in row) for row in data]
        (folder / f"startup_{ramp}.txt").write_text("\n".join(lines) + "\n")
    return folder


def test_known_answer():
    lines, errors = settle.measure(CASES / "settle_known")
    assert errors == []
    got = figures(lines)
    assert got["i_end_fast_ua"] == pytest.approx(2.5, abs=1e-9)
    assert got["i_end_slow_ua"] == pytest.approx(2.5, abs=1e-9)
    assert got["settle_fast_us"] == pytest.approx(2.8, abs=1e-6)
    assert got["settle_slow_us"] == pytest.approx(0.75, abs=1e-6)
    assert got["bias_settle_us"] == pytest.approx(2.8, abs=1e-6)
    assert got["startup_leak_fast_ua"] == pytest.approx(0.0, abs=1e-12)
    assert got["ota1_cm_slow_v"] == pytest.approx(0.9, abs=1e-9)


def test_larger_ramp_is_picked_in_both_orders():
    fast_first = figures(settle.measure(CASES / "settle_known")[0])
    slow_first = figures(settle.measure(CASES / "settle_slow_later")[0])
    assert fast_first["settle_fast_us"] > fast_first["settle_slow_us"]
    assert slow_first["settle_slow_us"] > slow_first["settle_fast_us"]
    assert slow_first["settle_fast_us"] == pytest.approx(0.75, abs=1e-6)
    assert slow_first["settle_slow_us"] == pytest.approx(2.8, abs=1e-6)
    assert fast_first["bias_settle_us"] == pytest.approx(2.8, abs=1e-6)
    assert slow_first["bias_settle_us"] == pytest.approx(2.8, abs=1e-6)


def test_late_excursion_counts_not_first_entry():
    got = figures(settle.measure(CASES / "settle_late")[0])
    assert got["settle_fast_us"] == pytest.approx(6.75, abs=1e-6)
    assert got["bias_settle_us"] == pytest.approx(6.75, abs=1e-6)


def test_crossing_after_the_ramp_from_a_sample_before_it(tmp_path):
    """Slow ramp of settle_known with its 2 us sample moved to 1.9 us: the line from 2.0 uA
    at 1.9 us to 2.5 uA at 3 us enters the band at 1.9 + 0.75 * 1.1 = 2.725 us."""
    def move(ramp, data):
        if ramp == "slow":
            data[data[:, 0] == 2e-6, 0] = 1.9e-6
    got = figures(settle.measure(copy_case("settle_known", tmp_path / "early", move))[0])
    assert got["settle_slow_us"] == pytest.approx(0.725, abs=1e-6)


def test_settled_during_the_ramp_is_zero(tmp_path):
    def flat(ramp, data):
        if ramp == "slow":
            data[data[:, 0] >= 2e-6, 1] = 2.5e-6
    got = figures(settle.measure(copy_case("settle_known", tmp_path / "flat", flat))[0])
    assert got["settle_slow_us"] == 0.0
    assert got["bias_settle_us"] == pytest.approx(2.8, abs=1e-6)


def test_dead_bias_fails(capsys):
    lines, errors = settle.measure(CASES / "settle_dead")
    assert any("outside the design window" in error for error in errors)
    assert not any(line.startswith("bias_settle_us") for line in lines)
    assert settle.main(["settle", "startup", str(CASES / "settle_dead")]) == 1
    assert "bias_settle_us" not in capsys.readouterr().out


def test_current_outside_window_fails_both_ways(tmp_path):
    """A reversed monitor (negative current) and twice the current both give no value."""
    def negate(ramp, data):
        data[:, 1] = -data[:, 1]

    def double(ramp, data):
        data[:, 1] = 2 * data[:, 1]
    for name, change in (("negated", negate), ("doubled", double)):
        lines, errors = settle.measure(copy_case("settle_known", tmp_path / name, change))
        assert len(errors) == 2 and all("outside the design window" in e for e in errors)
        assert not any(line.startswith("bias_settle_us") for line in lines)


def test_startup_branch_on_fails():
    lines, errors = settle.measure(CASES / "settle_startup_on")
    assert len(errors) == 1 and "start-up branch still carries" in errors[0]
    assert not any(line.startswith("bias_settle_us") for line in lines)
    assert settle.main(["settle", "startup", str(CASES / "settle_startup_on")]) == 1


def test_missing_files_fail(tmp_path):
    lines, errors = settle.measure(CASES / "settle_missing")
    assert len(errors) == 1 and "missing" in errors[0]
    assert not any(line.startswith("bias_settle_us") for line in lines)
    assert settle.main(["settle", "startup", str(CASES / "settle_missing")]) == 1
    with pytest.raises(settle.SettleError, match="missing"):
        settle.measure(tmp_path)
    assert settle.main(["settle", "startup", str(tmp_path)]) == 1


def test_garbled_inputs_fail(tmp_path):
    lines, errors = settle.measure(CASES / "settle_garbled")
    assert len(errors) == 1 and "not numbers" in errors[0]
    assert not any(line.startswith("bias_settle_us") for line in lines)
    assert settle.main(["settle", "startup", str(CASES / "settle_garbled")]) == 1
    folder = copy_case("settle_known", tmp_path / "log")
    (folder / "run.log").write_text("startup_tramp_fast = 1e-6\nstartup_tramp_slow = 2e-6\n"
                                    "startup_tafter = 8e-6\nstartup_tclk = garbage\n")
    with pytest.raises(settle.SettleError, match="startup_tclk"):
        settle.measure(folder)
    (folder / "run.log").write_text("")
    with pytest.raises(settle.SettleError, match="startup_tramp_fast"):
        settle.measure(folder)


def test_short_record_fails(tmp_path):
    folder = copy_case("settle_known", tmp_path / "short")
    path = folder / "startup_slow.txt"
    path.write_text("\n".join(path.read_text().splitlines()[:-3]) + "\n")
    lines, errors = settle.measure(folder)
    assert len(errors) == 1 and "ends at" in errors[0]
    assert not any(line.startswith("bias_settle_us") for line in lines)


def test_main_prints_the_figure(capsys):
    assert settle.main(["settle", "startup", str(CASES / "settle_known")]) == 0
    assert "bias_settle_us = 2.8\n" in capsys.readouterr().out
