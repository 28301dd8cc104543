"""loop.err_pct: the mean of the linearised output of a loop run against its DC input.

Reads what benches/loop.sp leaves in its run folder ($SIGNOFF_DIR, or the folder given):
  run.log     the deck's printed loop_t0, loop_tclk, loop_vin, loop_ncyc and loop_first
  loop_y.txt  wrdata of the decoder output y (9 bits, two's complement, most significant
              first, each bridged to 0 or 1 V), one time column (wr_singlescale)
The decoder samples T on CLK's fall (mid-cycle) and updates y then; y of cycle n is read at
three quarters of the cycle, t0 + (n - 1 + 0.75) T, for n = first..ncyc (first = 21 in the
sign-off runs: the first 20 cycles are discarded; an overload run judges its last cycles).  N, the level table's unit count, scales y to FS: y = N L_j.
Prints err_pct = |mean(y) / N - vin| * 100 (% of FS), mean_fs, and the cycles used.
A missing, short or garbled input, or a bit caught between levels, is an error (exit 1).
"""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "design" / "levels"))
import table  # noqa: E402
from measure import waves  # noqa: E402

BITS = 9


class LoopError(Exception):
    pass


def run_values(log_text, names=("loop_t0", "loop_tclk", "loop_vin", "loop_ncyc", "loop_first")):
    """The deck's own printed parameters, each exactly once."""
    return waves.run_values(log_text, names, LoopError)


def read_bits(path):
    """(time, bits[samples, BITS]) from a wrdata file with one time column and a header."""
    return waves.read_columns(path, BITS, LoopError)


def codes_at(time, bits, instants):
    """y at each instant (two's complement, first column the sign bit); a bit between 0.2 and 0.8 V fails."""
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise LoopError(f"the waveform ends at {time[-1]:.4g} s, before the last sample at {instants[-1]:.4g} s")
    index = np.searchsorted(time, instants, side="right") - 1
    levels = bits[index]
    if np.any((levels > 0.2) & (levels < 0.8)):
        bad = instants[np.any((levels > 0.2) & (levels < 0.8), axis=1)][0]
        raise LoopError(f"a bit of y is neither 0 nor 1 at {bad:.4g} s")
    ones = (levels >= 0.5).astype(int)
    weights = np.array([-(1 << (BITS - 1))] + [1 << k for k in range(BITS - 2, -1, -1)])
    return ones @ weights


def err_pct(folder, n_units):
    folder = Path(folder)
    log = folder / "run.log"
    if not log.is_file():
        raise LoopError(f"{log} is missing")
    run = run_values(log.read_text(errors="replace"))
    ncyc, first = int(round(run["loop_ncyc"])), int(round(run["loop_first"]))
    if not 1 <= first <= ncyc:
        raise LoopError(f"the run has {ncyc} cycles; its first judged cycle {first} is not among them")
    time, bits = read_bits(folder / "loop_y.txt")
    cycles = np.arange(first, ncyc + 1)
    instants = run["loop_t0"] + (cycles - 1 + 0.75) * run["loop_tclk"]
    y = codes_at(time, bits, instants)
    mean_fs = float(np.mean(y)) / n_units
    return abs(mean_fs - run["loop_vin"]) * 100, mean_fs, len(cycles)


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: give the run folder, or set SIGNOFF_DIR", file=sys.stderr)
        return 1
    try:
        error, mean_fs, count = err_pct(folder, table.load()["N"])
    except (LoopError, ValueError, KeyError, OSError) as problem:
        print(f"error: loop post: {problem}", file=sys.stderr)
        return 1
    print(f"mean_fs = {mean_fs:.6g}")
    print(f"cycles_used = {count}")
    print(f"err_pct = {error:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
