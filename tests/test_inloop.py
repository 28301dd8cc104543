"""Known answers and bad inputs for measure.inloop (the loop's wrong-side decisions)."""

import json

import numpy as np
import pytest

from measure import inloop

T_TABLE = json.loads((inloop.ROOT / "design" / "levels" / "levels.json").read_text())["t"]
THR = 0.5 * np.array(T_TABLE)
T0, TCLK, VDD = 2e-6, 781.25e-9, 1.8


def write_run(folder, v2_of_cycle, bits_of_cycle, ncyc=25, drop_pulse=None, flip=None):
    """A run folder as benches/loop.sp leaves it: V2 constant in a cycle, CLKC high from 0.15
    to 0.45 of the cycle, T changing 0.2 into the cycle and held."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.log").write_text(
        f"loop_t0 = {T0:e}\nloop_tclk = {TCLK:e}\nloop_ncyc = {ncyc:e}\nloop_vdd = {VDD:e}\n"
        "loop_first = 2.1e+01\n")
    lines = ["time clkc v2d " + " ".join(f"t{i}" for i in range(15))]
    for n in range(1, ncyc + 1):
        start = T0 + (n - 1) * TCLK
        for phase in (0.0, 0.1, 0.15, 0.16, 0.2, 0.21, 0.3, 0.44, 0.45, 0.6, 0.99):
            clkc = VDD if 0.155 < phase < 0.445 and n != drop_pulse else 0.0
            bits = bits_of_cycle(n if phase >= 0.2 else n - 1)
            for cycle, bit in (flip or ()):
                if cycle == n and phase <= 0.15:     # T changed before CLKC's rise
                    bits = list(bits)
                    bits[bit] = 1 - bits[bit]
            row = [clkc, v2_of_cycle(n)] + [VDD * b for b in bits]
            lines.append(f"{start + phase * TCLK:.9e} " + " ".join(f"{v:.9e}" for v in row))
    (folder / "loop_v2.txt").write_text("\n".join(lines) + "\n")
    return folder


def right_bits(v2):
    return [int(v2 > t) for t in THR]


def test_all_right_gives_zero(tmp_path):
    v2 = lambda n: 0.05 * np.sin(n)
    folder = write_run(tmp_path / "ok", v2, lambda n: right_bits(v2(n)))
    figures = inloop.analyse(folder, T_TABLE)
    assert figures == {"wrong_side_mv": 0.0, "wrong_side_count": 0, "decisions": 5,
                       "codes_used": len({sum(right_bits(v2(n))) for n in range(21, 26)}),
                       "t_hold_breaks": 0}


@pytest.mark.parametrize("order", [(8, +3e-3, 5, -1e-3), (5, -1e-3, 8, +3e-3)])
def test_known_wrong_decisions_in_both_orders(tmp_path, order):
    # Comparator 8 decides 0 with V2 3 mV above its threshold (wrong by 3 mV); comparator 5
    # decides 1 with V2 1 mV below its own (wrong by 1 mV); in cycles 22 and 24, either way.
    first_i, first_d, second_i, second_d = order
    faults = {22: (first_i, first_d), 24: (second_i, second_d)}
    v2 = {n: THR[i] + d for n, (i, d) in faults.items()}

    def bits(n):
        b = right_bits(v2.get(n, 0.0))
        if n in faults:
            i, d = faults[n]
            b[i] = int(d < 0)
        return b
    figures = inloop.analyse(write_run(tmp_path / "run", lambda n: v2.get(n, 0.0), bits), T_TABLE)
    assert figures["wrong_side_mv"] == pytest.approx(3.0, abs=1e-6)
    assert figures["wrong_side_count"] == 2


def test_first_twenty_cycles_are_not_judged(tmp_path):
    def bits(n):
        b = right_bits(0.0)
        if n == 20:
            b[0] = 0  # wrong by 0.4 V, but in a discarded cycle
        return b
    figures = inloop.analyse(write_run(tmp_path / "c", lambda n: 0.0, bits), T_TABLE)
    assert figures["wrong_side_count"] == 0


def test_missing_pulse_missing_file_and_garbled_input_fail(tmp_path):
    folder = write_run(tmp_path / "d", lambda n: 0.0, lambda n: right_bits(0.0), drop_pulse=23)
    with pytest.raises(inloop.InLoopError):
        inloop.analyse(folder, T_TABLE)
    folder = write_run(tmp_path / "e", lambda n: 0.0, lambda n: right_bits(0.0))
    text = (folder / "loop_v2.txt").read_text().splitlines()
    text[30] = text[30].replace("e", "x", 3)
    (folder / "loop_v2.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(inloop.InLoopError):
        inloop.analyse(folder, T_TABLE)
    (folder / "loop_v2.txt").unlink()
    with pytest.raises(inloop.InLoopError):
        inloop.analyse(folder, T_TABLE)
    assert inloop.main(["x", str(folder)]) == 1


@pytest.mark.parametrize("flips", [((23, 3), (25, 11)), ((25, 11), (23, 3))])
def test_hold_breaks_found_in_both_orders(tmp_path, flips):
    # T flips one bit from the cycle's start until CLKC rises, in cycles 23 and 25; the
    # decisions themselves stay right, so wrong_side sees nothing.
    v2 = lambda n: 0.05 * np.sin(n)
    folder = write_run(tmp_path / "f", v2, lambda n: right_bits(v2(n)), flip=flips)
    got = inloop.analyse(folder, T_TABLE)
    assert got["t_hold_breaks"] == 2 and got["wrong_side_count"] == 0
    run = inloop.run_values((folder / "run.log").read_text(), inloop.RUN_NAMES, inloop.InLoopError)
    time, data = inloop.read_columns(folder / "loop_v2.txt", 17, inloop.InLoopError)
    assert inloop.hold_breaks(time, data[:, 0], data[:, 2:], run) == (2, [23, 25])


def test_hold_break_in_the_first_judged_cycle_is_not_read(tmp_path):
    v2 = lambda n: 0.0
    folder = write_run(tmp_path / "g", v2, lambda n: right_bits(v2(n)), flip=[(21, 0)])
    assert inloop.analyse(folder, T_TABLE)["t_hold_breaks"] == 0
