"""loop.v2_step_err_mv: the largest departure of one cycle's V2 step from the loop's equations
(design review S6), with the loop's own codes and V1.

Reads what benches/loop.sp leaves in its run folder ($SIGNOFF_DIR, or the folder given):
  run.log      the deck's printed loop_t0, loop_tclk, loop_vin, loop_ncyc, loop_vdd, loop_first
  loop_v2.txt  wrdata, one time column, then clkc, v2d (V2P - V2N, V) and t0..t14
  loop_v1.txt  wrdata, one time column, then v1d (V1P - V1N, V)
The decisions are those of measure.inloop: in each cycle n = first .. ncyc, CLKC's first
rise through vdd/2; V2[n] and V1[n] are read at that rise, and T[n] just before CLKC falls.
The second integrator's equation (ADAMOD architecture, the loop's equations; FS = 1 V,
k = 1/2, differential volts):
    V2[n+1] - V2[n] = 2k (X + V1[n] - Y[n])
with X = vin FS, and Y[n] the first DAC's level for T[n]: (sum of n_i with T_i = 1 less the
sum with T_i = 0) / N FS, element counts n_i of design/levels (L_j for a thermometer code
of j ones).  For each cycle n = first .. ncyc - 1 the departure is the step as run less the
step that the equation gives.  Prints
  v2_step_err_mv    largest |departure|, mV
  v2_step_cycle     the cycle n whose step (n to n + 1) departs most
  v2_step_mean_mv   the mean departure, mV (the systematic part: charge injection, gain)
  v2_steps          how many steps were judged
A missing, short or garbled input, a cycle without a full CLKC pulse, or fewer than two
judged decisions is an error (exit 1).
"""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "design" / "levels"))
import table  # noqa: E402
from measure.inloop import SLICES, instants  # noqa: E402
from measure.waves import post_main, read_columns, run_values  # noqa: E402

K = 0.5
FS = 1.0
RUN_NAMES = ("loop_t0", "loop_tclk", "loop_vin", "loop_ncyc", "loop_vdd", "loop_first")


class StepError(Exception):
    pass


def dac_level(bits, counts):
    """Y in FS for each row of bits[decisions, 15] (booleans): the elements at VREFP count
    +n_i, the others -n_i, over N."""
    counts = np.asarray(counts, dtype=float)
    if counts.shape != (SLICES,):
        raise StepError(f"the table has {counts.size} elements, not {SLICES}")
    signs = np.where(bits, 1.0, -1.0)
    return signs @ counts / counts.sum()


def departures(v2, v1, y, x):
    """Each step's departure V2[n+1] - V2[n] - 2k (X + V1[n] - Y[n]) (V), n = 0 .. len - 2;
    v2, v1 in V, y and x in FS."""
    return np.diff(v2) - 2 * K * (x * FS + v1[:-1] - y[:-1] * FS)


def analyse(folder, counts):
    folder = Path(folder)
    log = folder / "run.log"
    if not log.is_file():
        raise StepError(f"{log} is missing")
    run = run_values(log.read_text(errors="replace"), RUN_NAMES, StepError)
    time, data = read_columns(folder / "loop_v2.txt", 2 + SLICES, StepError)
    time1, data1 = read_columns(folder / "loop_v1.txt", 1, StepError)
    rises, falls = instants(time, data[:, 0], run, StepError)
    if len(rises) < 2:
        raise StepError(f"{len(rises)} judged decision: no step to judge")
    if rises[-1] > time1[-1] or rises[0] < time1[0]:
        raise StepError(f"loop_v1.txt covers {time1[0]:.4g} to {time1[-1]:.4g} s, not every decision")
    half = run["loop_vdd"] / 2
    v2 = np.interp(rises, time, data[:, 1])
    v1 = np.interp(rises, time1, data1[:, 0])
    bits = np.array([[np.interp(fall - 2e-9, time, data[:, 2 + i]) > half for i in range(SLICES)]
                     for fall in falls])
    d = departures(v2, v1, dac_level(bits, counts), run["loop_vin"])
    worst = int(np.argmax(np.abs(d)))
    first = int(round(run["loop_first"]))
    return {"v2_step_err_mv": float(abs(d[worst])) * 1e3, "v2_step_cycle": first + worst,
            "v2_step_mean_mv": float(np.mean(d)) * 1e3, "v2_steps": len(d)}


def main(argv):
    return post_main(argv, analyse, lambda: table.load()["n"], StepError, "V2 step")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
