"""Known answers and bad inputs for the decoder's command bench (benches/logic/run.py) and
its self-checking Icarus bench (benches/logic/adamod_dec_tb.sv).

Vectors files in tests/cases/ (the bench's format: the cycle count, then one line a cycle:
therm rst mid_code mid_y end_code end_y src), written by hand:
  logic_known.txt       8 cycles: a reset, 8 ones, all ones, all zeros, a lone 0 among 1s
                        (00fd: 7 ones), a lone 1 among 0s (0107: 4 ones), a reset in
                        mid-run, 6 ones; every expectation right
  logic_wrong_sign.txt  the same with the sign of one expected y flipped (00fd: +5 for -5)
  logic_short.txt       the count says 8 cycles, the file holds 5
  logic_garbled.txt     a z in one expected value
"""

import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
_spec = importlib.util.spec_from_file_location("logic_run", ROOT / "benches" / "logic" / "run.py")
run = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(run)

# N L_j of the drawn table (a = 0.96, N = 139): the decoder's 16 outputs.
Y_KNOWN = [-139, -85, -63, -47, -35, -25, -15, -5, 5, 15, 25, 35, 47, 63, 85, 139]


def test_levels_known_answer():
    levels = json.loads((ROOT / "design" / "levels" / "levels.json").read_text())
    assert run.levels_y(levels) == Y_KNOWN


def test_levels_not_integer_fails():
    levels = {"N": 139, "L": [j / 7.5 - 1.0 for j in range(16)]}
    with pytest.raises(run.BenchError):
        run.levels_y(levels)


def test_levels_short_or_falling_fails():
    with pytest.raises(run.BenchError):
        run.levels_y({"N": 139, "L": [v / 139 for v in Y_KNOWN[:15]]})
    with pytest.raises(run.BenchError):
        run.levels_y({"N": 139, "L": [v / 139 for v in reversed(Y_KNOWN)]})
    with pytest.raises(KeyError):
        run.levels_y({"L": [v / 139 for v in Y_KNOWN]})


def test_ones_and_bubbles():
    assert run.ones(0) == 0 and run.ones(0x7FFF) == 15 and run.ones(0b1011) == 3
    assert run.is_bubble(0b1011) and run.is_bubble(0b100) and run.is_bubble(0x7FFE)
    assert not any(run.is_bubble((1 << j) - 1) for j in range(16))


def test_hand_words_cover_the_patterns():
    words = run.hand_words()
    full = 0x7FFF
    assert all((1 << j) - 1 in words for j in range(16))
    assert all(full & ~(1 << i) in words for i in range(14))        # lone 0 among 15 1s
    assert all(1 << i in words for i in range(1, 15))                # lone 1 among 0s
    assert 0 in words and full in words
    assert all(0 <= w <= full for w in words)


def test_schedule_known_answer():
    cycles = run.schedule([(0b111, run.MODEL), (0b1011, run.MODEL)], {1}, Y_KNOWN)
    assert cycles == [(0b111, 0, 0, 0, 3, -47, run.MODEL),
                      (0b111, 1, 0, 0, 0, 0, run.HAND),
                      (0b1011, 0, 0, 0, 3, -47, run.MODEL)]
    cycles = run.schedule([(0x7FFF, run.HAND), (0, run.HAND)], set(), Y_KNOWN)
    assert cycles[1][2:6] == (15, 139, 0, -139)
    text = run.vectors_text(cycles)
    assert text.splitlines() == ["2", "7fff 0 0 0 15 139 0", "0000 0 15 139 0 -139 0"]


def test_schedule_rejects_a_wide_word():
    with pytest.raises(run.BenchError):
        run.schedule([(1 << 15, run.HAND)], set(), Y_KNOWN)


def test_figures_parse():
    out = "mismatch: cycle 3\ncycles = 8\nchecks = 16\nfailures = 2\n"
    assert run.figures(out, ["cycles", "failures"]) == {"cycles": 8, "failures": 2}
    with pytest.raises(run.BenchError):
        run.figures(out + "failures = 0\n", ["failures"])
    with pytest.raises(run.BenchError):
        run.figures("failures = 1.5\n", ["failures"])
    with pytest.raises(run.BenchError):
        run.figures("", ["failures"])


def test_too_few_model_bubbles_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(run, "model_words", lambda levels, work: [0x7F] * 5000)
    with pytest.raises(run.BenchError, match="bubbles"):
        run.main(["--workdir", str(tmp_path)])


def tb(vectors, tmp_path):
    out = run.sim([run.RTL, run.TB], "adamod_dec_tb", tmp_path, [f"+vectors={vectors}"], "tb.log")
    return run.figures(out, ["cycles", "checks", "failures"])


def test_bench_known_vectors(tmp_path):
    assert tb(CASES / "logic_known.txt", tmp_path) == {"cycles": 8, "checks": 16, "failures": 0}


def test_bench_counts_a_wrong_sign(tmp_path):
    assert tb(CASES / "logic_wrong_sign.txt", tmp_path)["failures"] == 1


@pytest.mark.parametrize("name", ["logic_short.txt", "logic_garbled.txt", "no_such_file.txt"])
def test_bench_bad_vectors_fail(name, tmp_path):
    with pytest.raises(run.BenchError, match="vvp failed"):
        tb(CASES / name, tmp_path)


def test_bench_extra_lines_fail(tmp_path):
    vec = tmp_path / "extra.txt"
    vec.write_text((CASES / "logic_known.txt").read_text() + "0000 0 0 0 0 -139 0\n")
    with pytest.raises(run.BenchError, match="vvp failed"):
        tb(vec, tmp_path)


def test_compile_error_fails(tmp_path):
    with pytest.raises(run.BenchError, match="iverilog failed"):
        run.sim([run.RTL, tmp_path / "missing_tb.sv"], "adamod_dec_tb", tmp_path, [], "tb.log")


def test_reset_test_short_vectors_fail(tmp_path):
    with pytest.raises(run.BenchError, match="vvp failed"):
        run.sim([run.RTL, run.RESET_TB], "adamod_dec_reset_tb", tmp_path,
                [f"+vectors={CASES / 'logic_known.txt'}", "+r1=3", "+k1=6", "+r2=2", "+k2=6"],
                "reset.log")


def test_reset_test_known_vectors(tmp_path):
    out = run.sim([run.RTL, run.RESET_TB], "adamod_dec_reset_tb", tmp_path,
                  [f"+vectors={CASES / 'logic_known.txt'}", "+r1=3", "+k1=4", "+r2=2", "+k2=4"],
                  "reset.log")
    f = run.figures(out, ["reset_cycles", "reset_samples", "unknown_outputs"])
    # 3 + 4 + 2 + 4 cycles and the two cycles of known code before each release
    assert f == {"reset_cycles": 15, "reset_samples": 8 * 15 - 3, "unknown_outputs": 0}
