"""quant: the quantizer's thresholds from the quant bench's search, and its staircase check.

Reads what benches/quant.sp leaves in its run folder ($SIGNOFF_DIR, or the folder given):
  run.log    the deck's printed quant_tper, quant_tc0, quant_mode, quant_vdd, quant_first,
             quant_ndec
  quant.txt  wrdata on a uniform grid, one time column, then clkc, v2cm, v2d0..v2d14 (each
             slice's differential V2, V) and t0..t14 (each slice's output T)
Decision n (n = 0 .. quant_ndec - 1) is the first rise of CLKC through vdd/2 in cycle
quant_first + n, cycle c running from tc0 + c tper.  V2 is read at that rise; T just
before CLKC falls again (T is latched by then and held through PHI2).
Slice j's table threshold is k t_(j+1) FS, k = 1/2, FS = 1.0 V, t from design/levels.

mode 0 (the search): slice j's threshold is the middle of its tightest bracket, the
highest V2 decided 0 and the lowest decided 1.  No bracket (all 0 or all 1: beyond the
search's reach) is an error; a bracket inverted by more than CONFLICT_V (a 0 above a 1)
is an error too, since the search then measured no threshold.
  thr_err_max_mv, thrJ_err_mv (signed), v2_cm_v, v2_unsettled_mv
mode 1 (the staircase): a slice whose T, in decision order, is not 0...0 1...1 is counted.
  stair_nonmono, stair_worst_flip_mv (largest |V2 of the first 1 - table| of a monotonic
  slice whose staircase flips)
mode 2 (the product's wiring, benches/quant_product.sp: one V2 for all 15 slices, the
v2dJ columns all that one V2, test points near each threshold): every slice's decision
against the table at the V2 read at CLKC's rise (measure.inloop.wrong_side)
  product_wrong_side_mv, product_wrong_side_count, and product_reach_mv: the largest, over
  the thresholds and both sides, of the nearest test point's distance (a threshold with no
  test point on one side is an error: the test could not judge it); v2_cm_v, v2_unsettled_mv
A missing, short or garbled input is an error (exit 1).
"""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "design" / "levels"))
import table  # noqa: E402
from measure.waves import crossing, post_main, read_columns, run_values  # noqa: E402
from measure.inloop import wrong_side  # noqa: E402

SLICES = 15
K = 0.5
FS = 1.0
CONFLICT_V = 1e-4
RUN_NAMES = ("quant_tper", "quant_tc0", "quant_mode", "quant_vdd", "quant_first", "quant_ndec")


class QuantError(Exception):
    pass


def decision_instants(time, clkc, run):
    """(rise, fall) of CLKC through vdd/2 for each decision; a missing edge is an error."""
    half = run["quant_vdd"] / 2
    tper, tc0 = run["quant_tper"], run["quant_tc0"]
    first, count = int(round(run["quant_first"])), int(round(run["quant_ndec"]))
    if count < 2:
        raise QuantError(f"the run makes {count} decisions")
    instants = []
    for cycle in range(first, first + count):
        start = tc0 + cycle * tper
        rise = crossing(time, clkc, half, start, start + tper, True)
        fall = None if rise is None else crossing(time, clkc, half, rise, start + tper, False)
        if rise is None or fall is None:
            raise QuantError(f"CLKC makes no full pulse in cycle {cycle}")
        instants.append((rise, fall))
    return np.array(instants)


def at(time, wave, instants):
    return np.interp(instants, time, wave)


def bracket(v2, ones):
    """Middle of the tightest bracket of one slice's decisions (V2 in V, T as booleans)."""
    if ones.all() or not ones.any():
        raise QuantError("no bracket: every decision is " + ("1" if ones.all() else "0"))
    low = v2[~ones].max()   # highest V2 decided 0
    high = v2[ones].min()   # lowest V2 decided 1
    if low - high > CONFLICT_V:
        raise QuantError(f"a 0 at {low * 1e3:.4f} mV lies above a 1 at {high * 1e3:.4f} mV")
    return (low + high) / 2


def monotonic(ones):
    """True when the decisions are some 0s, then only 1s."""
    return not np.any(ones[:-1] & ~ones[1:])


def reach(v2, table_v):
    """Largest, over the thresholds and both sides, of the nearest decision's distance (V)."""
    worst = 0.0
    for j, t in enumerate(table_v):
        above, below = v2[v2 > t] - t, t - v2[v2 <= t]
        if not above.size or not below.size:
            raise QuantError(f"slice {j}: no decision on the {'upper' if not above.size else 'lower'} side of its threshold")
        worst = max(worst, above.min(), below.min())
    return float(worst)


def analyse(folder, t_table):
    folder = Path(folder)
    log = folder / "run.log"
    if not log.is_file():
        raise QuantError(f"{log} is missing")
    run = run_values(log.read_text(errors="replace"), RUN_NAMES, QuantError)
    time, data = read_columns(folder / "quant.txt", 2 + 2 * SLICES, QuantError)
    clkc, v2cm = data[:, 0], data[:, 1]
    v2d, tout = data[:, 2:2 + SLICES], data[:, 2 + SLICES:]
    instants = decision_instants(time, clkc, run)
    rise, fall = instants[:, 0], instants[:, 1]
    half = run["quant_vdd"] / 2
    table_v = K * FS * np.asarray(t_table, dtype=float)
    if table_v.shape != (SLICES,):
        raise QuantError(f"the table has {table_v.size} thresholds, not {SLICES}")
    figures = {}
    mode = int(round(run["quant_mode"]))
    if mode == 0:
        errors = []
        for j in range(SLICES):
            v2 = at(time, v2d[:, j], rise)
            ones = at(time, tout[:, j], fall - 2e-9) > half
            try:
                errors.append(bracket(v2, ones) - table_v[j])
            except QuantError as problem:
                raise QuantError(f"slice {j}: {problem}") from None
        errors = np.array(errors)
        for j in range(SLICES):
            figures[f"thr{j}_err_mv"] = errors[j] * 1e3
        figures["thr_err_max_mv"] = float(np.max(np.abs(errors))) * 1e3
        figures["v2_cm_v"] = float(np.mean(at(time, v2cm, rise)))
        held = np.array([at(time, v2d[:, j], fall - 2e-9) for j in range(SLICES)])
        seen = np.array([at(time, v2d[:, j], rise) for j in range(SLICES)])
        figures["v2_unsettled_mv"] = float(np.max(np.abs(seen - held))) * 1e3
    elif mode == 1:
        nonmono, worst = 0, 0.0
        for j in range(SLICES):
            v2 = at(time, v2d[:, j], rise)
            ones = at(time, tout[:, j], fall - 2e-9) > half
            if not monotonic(ones):
                nonmono += 1
            elif ones.any() and not ones.all():
                worst = max(worst, abs(v2[np.argmax(ones)] - table_v[j]))
        figures["stair_nonmono"] = nonmono
        figures["stair_worst_flip_mv"] = worst * 1e3
    elif mode == 2:
        v2 = at(time, v2d[:, 0], rise)
        if not np.allclose(v2d, v2d[:, :1]):
            raise QuantError("mode 2 needs one V2 for every slice (the v2dJ columns differ)")
        bits = np.array([at(time, tout[:, j], fall - 2e-9) > half for j in range(SLICES)]).T
        largest, count = wrong_side(v2, bits, table_v)
        figures["product_wrong_side_mv"] = largest * 1e3
        figures["product_wrong_side_count"] = count
        figures["product_reach_mv"] = reach(v2, table_v) * 1e3
        figures["v2_cm_v"] = float(np.mean(at(time, v2cm, rise)))
        figures["v2_unsettled_mv"] = float(np.max(np.abs(v2 - at(time, v2d[:, 0], fall - 2e-9)))) * 1e3
    else:
        raise QuantError(f"quant_mode = {mode}: not 0, 1 or 2")
    return figures


def main(argv):
    return post_main(argv, analyse, lambda: table.load()["t"], QuantError, "quant")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
