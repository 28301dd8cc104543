"""Writes the quant post script's test cases (tests/cases/quant/*/): small hand-made runs
of benches/quant.sp's output with a known answer.  GENERATOR of the folders beside it:
run `python3 tests/cases/quant/make_cases.py` and commit what it writes.

Every case: vdd 1.8 V, tper 1 us, tc0 0, decisions in cycles 1 .. ndec, a 50 ns grid.
CLKC is high from 0.2 to 0.5 us into each cycle; V2 of each slice is constant through a
cycle; T changes 0.25 us into a cycle and holds.
  known      mode 0, 3 decisions a slice at thr + e_j + (+2, -2, +1) mV with the true
             threshold thr + e_j, e_j = (j - 7) 0.3 mV: the bracket's middle is
             thr + e_j - 0.5 mV, so thr_j_err = e_j - 0.5 mV and the largest is 2.6 mV at j = 0;
             slice 4's V2 rises 0.4 mV 0.35 us into decision 1's cycle, after CLKC's rise, so
             v2_unsettled_mv = 0.4 and its threshold is unchanged
  garbled    known, with one data line cut short
  missing    known's run.log alone
  reversed   the same with e_j = (7 - j) 0.3 mV: the largest is 2.6 mV at j = 14
  nobracket  as known, but slice 3 decides 1 every time
  stair      mode 1, 5 decisions at thr - 2, -1, 0, +1, +2 mV; slice 5 reads 0 1 0 1 1, slice 9
             flips at +1 mV (the largest |flip|, 1 mV), the others at 0 mV
  product    mode 2 (one V2 for all slices, every v2dJ column the same): 30 decisions at
             thr_j + 6 mV then thr_j - 6 mV, j = 0..14, except slice 10's at +/-5 mV; the true
             thresholds are the table's but slice 4's (+7 mV: its +6 mV decision reads 0, on
             the wrong side by 6 mV) and slice 10's (-5.5 mV: its -5 mV decision reads 1,
             wrong by 5 mV): product_wrong_side_mv 6, count 2, product_reach_mv 6
  product_reversed  the same with slice 4's and slice 10's roles swapped (slice 4 at +/-5 mV
             and -5.5 mV, slice 10 at +/-6 mV and +7 mV): again 6 mV and 2
  product_oneside   product with decision 28 (slice 14 at +6 mV) at -6 mV: no decision lies
             above slice 14's threshold, so the test cannot judge it, which is an error
"""
import json
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
T_TABLE = json.loads((ROOT / "design" / "levels" / "levels.json").read_text())["t"]
VDD, TPER, STEP = 1.8, 1e-6, 50e-9


def write(name, mode, v2_of, t_of, ndec, late=None):
    folder = HERE / name
    folder.mkdir(exist_ok=True)
    (folder / "run.log").write_text(
        "quant_tper = 1.000000e-06\nquant_tc0 = 0.000000e+00\n"
        f"quant_mode = {mode}.000000e+00\nquant_vdd = 1.800000e+00\n"
        f"quant_first = 1.000000e+00\nquant_ndec = {ndec}.000000e+00\n")
    names = ["clkc", "v2cm"] + [f"v2d{j}" for j in range(15)] + [f"t{j}" for j in range(15)]
    lines = ["time " + " ".join(names)]
    count = int(round((ndec + 2) * TPER / STEP))
    for index in range(count + 1):
        time = index * STEP
        cycle, phase = int(time // TPER + 1e-9), (time % TPER) / TPER
        n = cycle - 1  # decision index of this cycle
        clkc = VDD if 0.2 <= phase + 1e-9 and phase < 0.5 - 1e-9 else 0.0
        n_t = n if phase >= 0.25 - 1e-9 else n - 1
        row = [clkc, 0.91]
        row += [v2_of(j, min(max(n, 0), ndec - 1)) for j in range(15)]
        if late and n == late[1] and phase >= 0.35 - 1e-9:
            row[2 + late[0]] += late[2]
        row += [VDD * t_of(j, min(max(n_t, 0), ndec - 1)) if n_t >= 0 else 0.0 for j in range(15)]
        lines.append(f"{time:.9e} " + " ".join(f"{value:.9e}" for value in row))
    (folder / "quant.txt").write_text("\n".join(lines) + "\n")


def search_case(name, sign):
    def thr(j):
        return 0.5 * T_TABLE[j] + sign * (j - 7) * 0.3e-3
    offsets = [2e-3, -2e-3, 1e-3]
    write(name, 0, lambda j, n: thr(j) + offsets[n], lambda j, n: int(offsets[n] > 0), 3,
          late=(4, 1, 0.4e-3) if sign > 0 else None)


search_case("known", 1)
search_case("reversed", -1)
for name in ("garbled", "missing"):
    (HERE / name).mkdir(exist_ok=True)
    (HERE / name / "run.log").write_text((HERE / "known" / "run.log").read_text())
text = (HERE / "known" / "quant.txt").read_text().splitlines()
text[40] = " ".join(text[40].split()[:20])
(HERE / "garbled" / "quant.txt").write_text("\n".join(text) + "\n")


def nobracket_t(j, n):
    return 1 if j == 3 else int([2e-3, -2e-3, 1e-3][n] > 0)


write("nobracket", 0, lambda j, n: 0.5 * T_TABLE[j] + [2e-3, -2e-3, 1e-3][n], nobracket_t, 3)

STAIR = [-2e-3, -1e-3, 0.0, 1e-3, 2e-3]


def stair_t(j, n):
    if j == 5:
        return [0, 1, 0, 1, 1][n]
    if j == 9:
        return int(STAIR[n] >= 1e-3)
    return int(STAIR[n] >= 0.0)


write("stair", 1, lambda j, n: 0.5 * T_TABLE[j] + STAIR[n], stair_t, 5)


def product_case(name, near, far, oneside=False):
    """near: (slice, error) tested at +/-5 mV; far: (slice, error) tested at +/-6 mV."""
    def point(n):
        j, sign = n // 2, (1 if n % 2 == 0 else -1)
        if oneside and n == 28:
            sign = -1
        return j, 0.5 * T_TABLE[j] + sign * (5e-3 if j == near[0] else 6e-3)

    def true(i):
        return 0.5 * T_TABLE[i] + {near[0]: near[1], far[0]: far[1]}.get(i, 0.0)
    write(name, 2, lambda j, n: point(n)[1], lambda i, n: int(point(n)[1] > true(i)), 30)


product_case("product", (10, -5.5e-3), (4, 7e-3))
product_case("product_reversed", (4, -5.5e-3), (10, 7e-3))
product_case("product_oneside", (10, -5.5e-3), (4, 7e-3), oneside=True)
print("wrote", ", ".join(sorted(p.name for p in HERE.iterdir() if p.is_dir())))
