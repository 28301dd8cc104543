# int2_coef_v1: attempts

The row (signoff/adamod.toml, the project's own, +/-0.5 %): Cs2's coefficient 2k (V1's path)
in one transfer of the second integrator, less 1, in %, on the schematic (benches/int2_step.sp).
INT2's coefficients scale V2 against the fixed ladder, so 0.5 % is 2 mV of the largest
threshold's 5 mV budget (architecture, section Quantizer thresholds).

## The miss

- Run: `make crossings` on commit 361ad3e (2026-12-24, one ngspice thread a job):
  int2_coef_v1 +0.5024 % at ff, 1.71 V, 70 C; +0.14 to +0.48 % at the other 11 crossings;
  +0.25 / +0.17 / +0.41 % at the sign-off's tt / ss_cold / ff_hot. DAC2's coefficient in the
  same runs was negative (-0.25 % at ff, 1.71 V, 70 C), though both paths share OTA2 and Ci2.
- The figure was the V2 change over cycles 10-13 (codes 8, 7, 8, 7 with V1 = -0.1 V) over
  4 x (-0.1 V). Those four transfers start at V2 = +0.54, +0.40, +0.33 and +0.20 V.

## Attempt 1: the cause read off the V2 steps, and the figure taken about V2 = 0

- What was read: a copy of the deck that printed every V2 read (`print v2r`), run at
  ff, 1.71 V, 70 C with `signoff sim crossings/crossings.toml int2_step` (2026-12-24,
  schematic). Against the transfer equation, each of the four V1 steps was too large by
  0.75, 0.70, 0.31 and 0.25 mV, falling with V2 (+0.54 down to +0.20 V), while the V1 = 0
  pairs of codes 8, 7 near V2 = 0 (cycles 0-5) sum to -0.08 mV. The V1 = 0 pairs at the
  peaks (cycles 18-21 at +0.55 V, 25-28 at -0.56 V) drift towards 0 by 5.2 and 5.4 mV over
  four transfers: INT2 leaks 0.24 % of V2 a transfer there. The leak pulls V2 towards 0,
  which is the way V1 = -0.1 V moves it from +0.54 V, so it adds to the V1 steps: about
  2 mV of the 2.0 mV excess over 0.4 V. The cause is INT2's leak, OTA2's finite gain
  (benches/ota2.sp at ff_hot: 61.0 dB, a leak 1 - g2 of about 0.18 % in the model's
  equations, model/params.py integrator), not Cs2's coefficient. DAC2's coefficient is
  taken from steps at +0.54 and -0.46 V, where the leak's two parts nearly cancel.
- Change (commit 9b06035, benches/int2_step.sp): the row's figure is taken as DAC2's is,
  about V2 = 0: cycles 29-30 (codes 3, 7) take V2 to -0.20 V, and cycles 31-34 (codes 7, 8,
  7, 8 with V1 = +0.1 V) start at V2 = -0.20, -0.07, 0.00 and +0.13 V; the V1 = 0 pair of
  codes 8, 7 of cycles 4-5 (near V2 = 0) is taken out twice, so that the steps' offset that
  does not scale with V1 stays out of the coefficient. The old figure is printed as
  coef_v1_hi_err_pct (information, not a row), with pair_offset_mv and leak_peak_pct. The
  limit and the circuit are unchanged. The deck runs 35 cycles in place of 29 (1.6 CPU-
  minutes a run at ff, 1.71 V, 70 C).
- Runs: `signoff sim signoff/adamod.toml int2_step --corner tt,ss_cold,ff_hot -j 2` and
  `python3 crossings/run.py -j 6 --only int2_step` in a clean clone of 9b06035 (both
  2026-12-24, schematic):

| corner | coef_v1_err_pct (row) | coef_dac_err_pct | coef_v1_hi_err_pct (old figure) | leak_peak_pct | pair_offset_mv |
|---|---|---|---|---|---|
| tt | -0.1231 | -0.1297 | +0.2510 | 0.1227 | -0.0416 |
| ss_cold | -0.0875 | -0.0878 | +0.1656 | 0.0827 | -0.0281 |
| ff_hot | -0.1936 | -0.2101 | +0.4098 | 0.2003 | -0.0686 |
| ff_1v71_70c | -0.1926 | -0.2466 | +0.5024 | 0.2401 | -0.0775 |
| ff_1v89_70c_rchigh | -0.2276 | -0.2391 | +0.4832 | 0.2327 | -0.0793 |
| ff_1v71_0c | -0.1618 | -0.1983 | +0.4099 | 0.1901 | -0.0637 |

  (the other crossings: docs/crossings.md, int2_step's section; the row's figure from
  -0.08 to -0.23 %).
- Result: met at the three corners and all 12 crossings; the least margin is 0.27 % (-0.2276 %
  at ff, 1.89 V, 70 C with the high RC corner). Cs2's coefficient now reads within 0.06 % of
  DAC2's at every corner and crossing, as two ratios of the same unit cells into the same
  Ci2 and OTA2 should.
