"""benches/loop.py: the comparators' window of time points, from a probe run's CLKC."""

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import loop  # noqa: E402

CASE = ROOT / "tests" / "cases" / "loop_window"


def shifted_case(tmp_path, dt):
    """The probe case copied to tmp_path/run with cycle 4's CLKC rise (its two samples about
    150 ns after 4.34375 us) moved dt later."""
    shutil.copytree(CASE, tmp_path / "run")
    path = tmp_path / "run" / "loop_v2.txt"
    lines = path.read_text().splitlines()
    out = [lines[0]]
    for line in lines[1:]:
        words = line.split()
        t = float(words[0])
        if 4.34375e-6 + 148e-9 < t < 4.34375e-6 + 152e-9:
            words[0] = f"{t + dt:.9e}"
        out.append(" ".join(words))
    path.write_text("\n".join(out) + "\n")


def test_clkc_delay_known_answer(tmp_path):
    shutil.copytree(CASE, tmp_path / "run")
    delay, tclk = loop.clkc_delay(tmp_path / "run")
    assert delay == pytest.approx(150e-9, abs=1e-12)
    assert tclk == pytest.approx(781.25e-9, rel=1e-12)


def test_clkc_delay_fails_on_a_moving_or_missing_edge(tmp_path):
    # cycle 4's rise 5 ns later
    shifted_case(tmp_path, 5e-9)
    with pytest.raises(loop.blocks.BlockError):
        loop.clkc_delay(tmp_path / "run")
    (tmp_path / "run" / "loop_v2.txt").unlink()
    with pytest.raises(loop.inloop.InLoopError):
        loop.clkc_delay(tmp_path / "run")


def test_window_source_points():
    line = loop.window_source(150e-9, 781.25e-9)
    body = line[line.index("(") + 1:line.index(")")].split()
    pairs = list(zip(body[0::2], body[1::2]))
    assert pairs[0] == ("0", "0") and pairs[-1] == ("781.25n", "0")
    inner = pairs[1:-1]
    times = [w for w, _ in inner]
    # every nanosecond from 8 ns before to 22 ns after CLKC's rise, then 3 and 1 ns ahead
    # of CLK's fall (390.625 ns) and of the next cycle's rise (781.25 ns)
    assert times == [f"{n}n" for n in range(142, 173)] + ["387.625n", "389.625n", "778.25n", "780.25n"]
    assert [v for _, v in inner] == [str((i + 1) % 2) for i in range(len(inner))]
    assert line.endswith("r=0 td={t0}")
    with pytest.raises(loop.blocks.BlockError):
        loop.window_source(380e-9, 781.25e-9)       # the window would run past PHI1


def test_replace_vbrk_takes_the_continuations():
    text = "R1 a b 1\nVBRK brk_s 0 PWL(0 0 1n 1\n+ 2n 0) r=0\nRBRK brk_s 0 1k\n"
    out = loop.replace_vbrk(text, "VBRK new")
    assert out == "R1 a b 1\nVBRK new\nRBRK brk_s 0 1k\n"
    with pytest.raises(loop.blocks.BlockError):
        loop.replace_vbrk("R1 a b 1\n", "VBRK new")


def test_window_check_known_answer_and_both_ends():
    # window 142-172 ns for a probe delay of 150 ns; guards 1 ns at the start, 3 ns at the end
    early, late = loop.window_check([146.4e-9, 150.2e-9, 147.0e-9], 150e-9, 781.25e-9)
    assert early == pytest.approx(146.4e-9) and late == pytest.approx(150.2e-9)
    assert loop.window_check([150.2e-9, 146.4e-9], 150e-9, 781.25e-9) == (early, late)
    with pytest.raises(loop.blocks.BlockError):
        loop.window_check([146e-9, 142.5e-9], 150e-9, 781.25e-9)      # before the start's guard
    with pytest.raises(loop.blocks.BlockError):
        loop.window_check([169.5e-9, 150e-9], 150e-9, 781.25e-9)      # too late to settle inside
    with pytest.raises(loop.blocks.BlockError):
        loop.window_check([], 150e-9, 781.25e-9)
    with pytest.raises(loop.blocks.BlockError):
        loop.window_check([float("nan")], 150e-9, 781.25e-9)


def test_clkc_offsets_known_answer(tmp_path):
    shutil.copytree(CASE, tmp_path / "run")
    offsets = loop.clkc_offsets(tmp_path / "run")
    assert offsets.size >= 1
    assert offsets == pytest.approx(150e-9, abs=1e-12)


def test_clkc_delay_takes_the_earlier_of_two_close_rises(tmp_path):
    # cycle 4's rise 1.5 ns later than cycle 3's: within PROBE_SPREAD, the earlier one is kept
    shifted_case(tmp_path, 1.5e-9)
    delay, _ = loop.clkc_delay(tmp_path / "run")
    assert delay == pytest.approx(150e-9, abs=1e-12)
