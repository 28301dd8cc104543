"""loop.wrong_side_mv: decisions of the quantizer inside the loop on the wrong side of
their table thresholds (design review Q1).

Reads what benches/loop.sp leaves in its run folder ($SIGNOFF_DIR, or the folder given):
  run.log      the deck's printed loop_t0, loop_tclk, loop_ncyc, loop_vdd and loop_first
  loop_v2.txt  wrdata, one time column, then clkc, v2d (V2P - V2N, V) and t0..t14
Cycle n (n = 1 .. ncyc) runs from t0 + (n - 1) tclk.  In each cycle n >= first (21 in the
sign-off runs: the first 20 are discarded, as for loop.err_pct) the decision is CLKC's first rise through vdd/2: V2 is
read at that rise, and comparator i's output T(i) just before CLKC falls again.  T(i) is on
the wrong side when it is 1 with V2 below k t_(i+1) FS or 0 with V2 above it (k = 1/2,
FS = 1.0 V, t from design/levels).  Prints
  wrong_side_mv     largest distance of a wrong-side decision from its threshold, mV
                    (0 when there is none)
  wrong_side_count  how many comparator decisions were on the wrong side
  decisions         how many cycles were read;  codes_used  distinct numbers of ones in T
  t_hold_breaks     judged cycles n in which T changed between its decision in cycle n - 1
                    (just before CLKC fell) and just before CLKC rose in cycle n, while every
                    comparator was in reset and the SR latches hold T: a change there is no
                    decision (design review S6: the whole code flipped across CLK's rise)
A missing, short or garbled input, or a cycle without a full CLKC pulse, is an error (exit 1).
"""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "design" / "levels"))
import table  # noqa: E402
from measure.waves import crossing, post_main, read_columns, run_values  # noqa: E402

SLICES = 15
K = 0.5
FS = 1.0
RUN_NAMES = ("loop_t0", "loop_tclk", "loop_ncyc", "loop_vdd", "loop_first")


class InLoopError(Exception):
    pass


def instants(time, clkc, run, error=InLoopError):
    """(rise, fall) of CLKC through vdd/2 in each cycle first .. ncyc, as two arrays in s."""
    half = run["loop_vdd"] / 2
    t0, tclk, ncyc = run["loop_t0"], run["loop_tclk"], int(round(run["loop_ncyc"]))
    first = int(round(run["loop_first"]))
    if not 1 <= first <= ncyc:
        raise error(f"the run has {ncyc} cycles; its first judged cycle {first} is not among them")
    rises, falls = [], []
    for cycle in range(first, ncyc + 1):
        start = t0 + (cycle - 1) * tclk
        rise = crossing(time, clkc, half, start, start + tclk, True)
        fall = None if rise is None else crossing(time, clkc, half, rise, start + tclk, False)
        if rise is None or fall is None:
            raise error(f"CLKC makes no full pulse in cycle {cycle}")
        rises.append(rise)
        falls.append(fall)
    return np.array(rises), np.array(falls)


def decisions(time, clkc, v2d, tout, run):
    """(V2 at each decision, T[decisions, 15] as booleans) for cycles first .. ncyc."""
    half = run["loop_vdd"] / 2
    rises, falls = instants(time, clkc, run)
    v2 = np.interp(rises, time, v2d)
    bits = np.array([[np.interp(fall - 2e-9, time, tout[:, i]) > half for i in range(SLICES)]
                     for fall in falls])
    return v2, bits.reshape(len(falls), SLICES)


def hold_breaks(time, clkc, tout, run):
    """Judged cycles (after the first, whose predecessor is not read) in which T just before
    CLKC's rise differs from T as decided in the cycle before: (count, cycle numbers)."""
    half = run["loop_vdd"] / 2
    rises, falls = instants(time, clkc, run)
    first = int(round(run["loop_first"]))
    held = np.array([[np.interp(fall - 2e-9, time, tout[:, i]) > half for i in range(SLICES)] for fall in falls])
    before = np.array([[np.interp(rise - 0.5e-9, time, tout[:, i]) > half for i in range(SLICES)] for rise in rises])
    broke = [first + n for n in range(1, len(rises)) if (held[n - 1] != before[n]).any()]
    return len(broke), broke


def wrong_side(v2, bits, thresholds_v):
    """(largest distance in V, count) of decisions on the wrong side of their thresholds."""
    above = v2[:, None] > thresholds_v[None, :]
    wrong = above != bits
    distance = np.abs(v2[:, None] - thresholds_v[None, :])
    return (float(distance[wrong].max()) if wrong.any() else 0.0), int(wrong.sum())


def analyse(folder, t_table):
    folder = Path(folder)
    log = folder / "run.log"
    if not log.is_file():
        raise InLoopError(f"{log} is missing")
    run = run_values(log.read_text(errors="replace"), RUN_NAMES, InLoopError)
    time, data = read_columns(folder / "loop_v2.txt", 2 + SLICES, InLoopError)
    thresholds_v = K * FS * np.asarray(t_table, dtype=float)
    if thresholds_v.shape != (SLICES,):
        raise InLoopError(f"the table has {thresholds_v.size} thresholds, not {SLICES}")
    v2, bits = decisions(time, data[:, 0], data[:, 1], data[:, 2:], run)
    largest, count = wrong_side(v2, bits, thresholds_v)
    breaks, _ = hold_breaks(time, data[:, 0], data[:, 2:], run)
    return {"wrong_side_mv": largest * 1e3, "wrong_side_count": count,
            "decisions": len(v2), "codes_used": len(set(bits.sum(axis=1).tolist())),
            "t_hold_breaks": breaks}


def main(argv):
    return post_main(argv, analyse, lambda: table.load()["t"], InLoopError, "in-loop")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
