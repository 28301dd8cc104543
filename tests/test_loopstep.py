"""Known answers and bad inputs for measure.loopstep (a cycle's V2 step against the loop's
equations)."""

import json

import numpy as np
import pytest

from measure import loopstep

TABLE = json.loads((loopstep.ROOT / "design" / "levels" / "levels.json").read_text())
COUNTS, THR, LEVELS = TABLE["n"], 0.5 * np.array(TABLE["t"]), np.array(TABLE["L"])
T0, TCLK, VDD, VIN, NCYC = 2e-6, 781.25e-9, 1.8, 0.4, 40


def ideal_loop(planted=None, ncyc=NCYC):
    """(V1, V2, bits) at the decisions of cycles 1 .. ncyc of the equations' loop (FS = 1 V,
    k = 1/2), with planted[n] added to V2's step from cycle n to n + 1."""
    planted = planted or {}
    v1, v2, out = 0.0, 0.0, []
    for n in range(1, ncyc + 1):
        bits = [int(v2 > t) for t in THR]
        y = LEVELS[sum(bits)]
        out.append((v1, v2, bits))
        v1, v2 = v1 + 0.5 * (VIN - y), v2 + (VIN + v1 - y) + planted.get(n, 0.0)
    return out


def write_run(folder, loop, drop_pulse=None, first=21):
    """A run folder as benches/loop.sp leaves it: V1 and V2 held in PHI1 (the decision's
    values), CLKC high from 0.15 to 0.45 of the cycle, T from 0.2 of the cycle on."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.log").write_text(
        f"loop_t0 = {T0:e}\nloop_tclk = {TCLK:e}\nloop_vin = {VIN:e}\nloop_ncyc = {len(loop):e}\n"
        f"loop_vdd = {VDD:e}\nloop_first = {first:e}\n")
    lines2 = ["time clkc v2d " + " ".join(f"t{i}" for i in range(15))]
    lines1 = ["time v1d"]
    for n, (v1, v2, bits) in enumerate(loop, 1):
        start = T0 + (n - 1) * TCLK
        before = loop[n - 2][2] if n > 1 else [0] * 15
        for phase in (0.0, 0.1, 0.15, 0.16, 0.2, 0.21, 0.3, 0.44, 0.45, 0.6, 0.99):
            clkc = VDD if 0.155 < phase < 0.445 and n != drop_pulse else 0.0
            row = [clkc, v2] + [VDD * b for b in (bits if phase >= 0.2 else before)]
            t = f"{start + phase * TCLK:.9e} "
            lines2.append(t + " ".join(f"{v:.9e}" for v in row))
            lines1.append(t + f"{v1:.9e}")
    (folder / "loop_v2.txt").write_text("\n".join(lines2) + "\n")
    (folder / "loop_v1.txt").write_text("\n".join(lines1) + "\n")
    return folder


def test_the_equations_loop_departs_by_nothing(tmp_path):
    loop = ideal_loop()
    figures = loopstep.analyse(write_run(tmp_path / "ok", loop), COUNTS)
    assert figures["v2_step_err_mv"] == pytest.approx(0.0, abs=1e-6)
    assert figures["v2_steps"] == NCYC - 21
    # the loop moves: several codes, steps of tens of mV or more, so a factor 2 in k or a
    # swapped sign of V1 or Y would leave departures of that size
    assert len({sum(b) for _, _, b in loop[20:]}) >= 3
    assert np.max(np.abs(np.diff([v2 for _, v2, _ in loop[20:]]))) > 0.05


def test_a_known_departure_with_its_sign_and_cycle(tmp_path):
    figures = loopstep.analyse(write_run(tmp_path / "k", ideal_loop({25: -3e-3})), COUNTS)
    assert figures["v2_step_err_mv"] == pytest.approx(3.0, abs=1e-6)
    assert figures["v2_step_cycle"] == 25
    assert figures["v2_step_mean_mv"] == pytest.approx(-3.0 / (NCYC - 21), abs=1e-6)


def test_a_planted_stray_step_is_found(tmp_path):
    # the sign-off run's stray cycle: V2 stepped about +0.3 V off its equation in one cycle
    figures = loopstep.analyse(write_run(tmp_path / "s", ideal_loop({33: 0.3})), COUNTS)
    assert figures["v2_step_err_mv"] == pytest.approx(300.0, abs=1e-6)
    assert figures["v2_step_cycle"] == 33


@pytest.mark.parametrize("planted, worst", [({24: 2e-3, 30: -5e-3}, (5.0, 30)),
                                            ({24: -5e-3, 30: 2e-3}, (5.0, 24))])
def test_unequal_departures_in_both_orders(tmp_path, planted, worst):
    figures = loopstep.analyse(write_run(tmp_path / "u", ideal_loop(planted)), COUNTS)
    assert (figures["v2_step_err_mv"], figures["v2_step_cycle"]) == pytest.approx(worst, abs=1e-6)


def test_steps_before_the_first_judged_cycle_are_not_judged(tmp_path):
    figures = loopstep.analyse(write_run(tmp_path / "w", ideal_loop({10: 0.3})), COUNTS)
    assert figures["v2_step_err_mv"] == pytest.approx(0.0, abs=1e-6)


def test_missing_short_and_garbled_inputs_fail(tmp_path):
    folder = write_run(tmp_path / "p", ideal_loop(), drop_pulse=30)
    with pytest.raises(loopstep.StepError):
        loopstep.analyse(folder, COUNTS)
    folder = write_run(tmp_path / "one", ideal_loop(), first=NCYC)
    with pytest.raises(loopstep.StepError):
        loopstep.analyse(folder, COUNTS)
    folder = write_run(tmp_path / "g", ideal_loop())
    lines = (folder / "loop_v1.txt").read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 2)
    (folder / "loop_v1.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(loopstep.StepError):
        loopstep.analyse(folder, COUNTS)
    # V1 cut short: it no longer covers the last decisions
    (folder / "loop_v1.txt").write_text("\n".join(lines[:41]).replace("x", "e") + "\n")
    with pytest.raises(loopstep.StepError):
        loopstep.analyse(folder, COUNTS)
    (folder / "loop_v1.txt").unlink()
    with pytest.raises(loopstep.StepError):
        loopstep.analyse(folder, COUNTS)
    assert loopstep.main(["x", str(folder)]) == 1
    log = (folder / "run.log").read_text()
    folder2 = write_run(tmp_path / "l", ideal_loop())
    (folder2 / "run.log").write_text(log.replace("loop_vin", "loop_vinx"))
    with pytest.raises(loopstep.StepError):
        loopstep.analyse(folder2, COUNTS)
    with pytest.raises(loopstep.StepError):
        loopstep.analyse(write_run(tmp_path / "c", ideal_loop()), COUNTS[:14])
