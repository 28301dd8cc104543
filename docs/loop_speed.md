# The loop deck's time (design review S4)

The loop bench (benches/loop.py, benches/loop.sp) runs the whole modulator on transistors
for 200 cycles. In the clean-clone CI of 272d60e each of its five runs took 50 to 63 minutes
of one core, the largest share of CI's time. This note records where the deck's time goes,
what was changed, and the figures before and after. CPU minutes are user plus system time
of one ngspice thread (GNU time, or the bench's own cpu_min), never wall time on the shared
cores.

## Where the time went

A copy of the tt, +0.4 FS deck that the loop bench composed at 272d60e (its probe's window,
142-172 ns), cut to 30 cycles (`.param ncyc=30`), run by hand with `ngspice -b run.sp` and
signoff's start-up file, `rusage all` appended (2026-12-24, one thread):

| item | figure |
|---|---|
| circuit equations / matrix non-zeros | 10276 / 95560 |
| accepted / rejected time points | 8987 / 1131 (about 300 a cycle) |
| Newton iterations | 44817 (5.0 a time point) |
| device load / factor / solve / truncation time | 303 / 62 / 12 / 15 s of 422 s |
| CPU | 6.33 min |

The load of some 2050 BSIM4 transistors (half of them in the 30 DAC switch drivers, a
quarter in the 15 comparators) takes 72 % of the time; KLU's factorisations 15 %. Time
points per cycle, from the run's own time column (cycles 6-30): 146 in the forced 1 ns
window around CLKC's rise (140-180 ns), 49 at CLK's rise (0-10 ns), 56 at CLK's fall
(390-400 ns), about 45 elsewhere; the step is at its 25 ns maximum only in the quiet parts
of each phase. ngspice cuts its step to a tenth of the gap to the next breakpoint after
each breakpoint, so each forced point costs about four time points.

## Changes

1. Tried and taken back: the window of forced 1 ns points around CLKC's rise narrowed from
   8 ns before / 22 ns after to 4 ns before / 10 ns after the instant the probe measures (in
   the 30-cycle copy the latches' outputs had all settled within 2.5 ns of CLKC's rise in
   every cycle, cycles 3-30). The full run below shows why not: CLKC rises up to 5 ns earlier
   in later cycles than in the probe, and the window missed it. The window is 8 / 22 ns
   again, and the bench checks every judged cycle's CLKC rise against it.
2. Two forced points, 3 ns and 1 ns ahead of each CLK edge, so that no 25 ns step ends on a
   CLK breakpoint (the stray cycle of design review S6; docs/failures.md). This costs points.
3. The drawn cells' coupling capacitors below 0.5 fF left out of the netlist (benches/loop.py
   writes a thinned copy of signoff's netlist into the run folder, model/blocks.py
   thin_couplings): 1911 of 2214 couplings of the ladder and the first DAC's array, 0.43 pF in
   all; couplings to VSS and the 303 larger ones stay. The matrix's non-zeros fell from 95560
   to 84752 and KLU's factor time by a third.
4. Tried and left out: device bypass (`.options bypass=1`), by which ngspice skips
   re-evaluating a transistor whose terminal voltages moved less than the tolerances since
   its last evaluation. It saved 23 % in the 30-cycle copy, but it changes what the Newton
   iteration sees in the latches, whose decisions near a threshold are the figure's subject,
   and no staircase was run with it; the deck keeps every device evaluated.

Saved nodes were already only those that the figures need (the supplies' currents, V1, V2,
CLKC, T and the decoder's bits); the maximum step stays at 25 ns.

## Comparison, 30-cycle copies (tt, +0.4 FS, 2026-12-24)

Each row is the copy above with the change named, `ngspice -b run.sp` by hand, one thread.
Decisions are cycles 21-30 (10), so err_pct here is coarse; the figures that matter are
those of the full runs below. The start-up (cycles 1-4) follows another path in each
variant (V2 at the first decision from -1.0 to +0.27 V): it is discarded by every figure.

| copy | CPU min | accepted / rejected points | iterations | power_uw | wrong_side_mv | v2_step_err_mv | codes used |
|---|---|---|---|---|---|---|---|
| as signed off (272d60e) | 6.33 | 8987 / 1131 | 44817 | 333.94 | 0 | (no V1 written) | 3 |
| bypass alone | 4.89 | 8983 / 1136 | 46987 | 334.04 | 0 | 0.51 | 2 |
| changes 1-3 | 4.29 | 7496 / 1171 | 41745 | 333.98 | 0 | 0.28 | 2 |

## Comparison, full runs

Each a whole loop bench run, `signoff sim signoff/adamod.toml loop --corner tt --at vin=0.4
--samples 0` (2026-12-24, one thread each, with other runs on the machine: CPU minutes are
user plus system of the whole bench, the model's block simulations included).

| deck | CPU min | err_pct (%FS) | wrong-side decisions | t_hold_breaks | v2_step_err_mv | codes used |
|---|---|---|---|---|---|---|
| as signed off (272d60e), with more nodes saved | 40.4 | 0.18385 | 0 | 5 | 288 (cycle 172) | 6 |
| changes 1-3 (e1795a2) | 34.0 | 1.143 | 127 (up to 925 mV) | 18 | 11.3 | 14 |
| changes 2 and 3, window 8 / 22 ns (94141d6) | 47.3 | 0.01599 | 0 | 0 | 0.63 | 3 |

The second row is the failure of change 1 (docs/failures.md). The third is the deck as it
stands: no T change across any CLK edge in 200 cycles, where the first had six.

So the deck as it stands costs more than the one signed off at 272d60e (47.3 against 40.4
CPU-minutes a run; the rows' runs at the same time shared the machine, so both figures carry
some of that): the two forced points ahead of each CLK edge, which mend the stray cycle, cost
more than the thinned couplings save. Of the changes tried, only the thinned couplings made
the deck faster with its decisions kept; the window and device bypass would have, at the cost
of decisions that the rows exist to check.
