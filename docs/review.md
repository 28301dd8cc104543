# ADAMOD review table

The findings of the design review of the plan (R1-R9, the design review's first table), of
the review of the first circuit (Q1-Q6, its second table) and of the review of the landed
design (S1-S6 and its minor items, its third table), each with the test or run that answers
it in this project and where that stands. "Open" means the answer is still to be built; such
items are on the pending list (signoff/pending) where they gate a row.

| id | finding | answered by | stands |
|---|---|---|---|
| R1 | DACs without a PHI1 reset feed back Y[n] - Y[n-1] | ip/int1.sp, ip/int2.sp: top plates at VCM in PHI1, summing node in PHI2; the int1_step bench (one transfer per code against L_j); loop_dc_typical at tt | int1_step and loop rows in the README's table |
| R2 | input capacitor and DAC units are different capacitors | merged sampling in ip/int1.sp and ip/int2.sp (X sampled on the DAC arrays; Cs2 of DAC2's unit cell); loop_dc at ss_cold and ff_hot (cap high, cap low) | loop_dc at each corner in the README's table |
| R3 | equal coupling per element bends the atanh levels | layout/dac1_array.tcl: an identical bottom-plate stub in every unit, the tracks under the bottom plates and m2 VSS strips, the trunks under an m3 VSS plane outside the array, m4 VSS shields between the columns; the dac1 bench prints cin_spread_pct and nonprop_max_ff (each differential element weight less its share n_i / N); signoff/dac1_array.toml judges the extracted array with no mismatch (rows dac1_array_level_sys <= 0.05 %FS, dac1_array_nonprop <= 0.2 fF) | `signoff run signoff/dac1_array.toml` (2026-12-23, extracted): nonprop_max_ff 0.0647 fF, level_err_pct 0.0023 / 0.0026 / 0.0031 %FS at ss_cold / tt / ff_hot, cin_spread_pct 0.034 at tt; before the m4 shields the same bench read 0.350 fF (docs/failures.md). dac1_level_error on the extracted array (`signoff sim signoff/adamod.toml dac1 --corner C -j 2`, 30 samples): 0.0205 / 0.0201 / 0.0209 %FS (3 sigma) at tt / ss_cold / ff_hot: met |
| R4 | switched-capacitor nodes have no DC operating point | benches/ota1.sp and benches/ota2.sp: bench-only 1 GOhm paths to values a clocked transient of the same deck settles to, the operating window printed and gated (rows ota1_out_cm_phi1/phi2, ota2_out_cm_phi1/phi2: within 0.1 V of VCM), and a case with every path at 10 GOhm (dcpath_shift_deg, dcpath_shift_db); a DC-only offset servo (1 GOhm, noiseless, into 1 F) holds the output differential at the operating point under mismatch, where an offset of some mV had put the output on a rail and the gain read 37.6 dB in one sample (docs/failures.md; out_diff_mv); the loop deck starts from a supply ramp and prints each OTA's output common mode at cycle 20 | run at every corner by signoff (README table) |
| R5 | comparators fired at PHI1's fall leave no time before PHI2D | CLKC rises about 145 ns after PHI1D (tt; ip/clkgen.sp, design review Q5), SR latches hold T through PHI2, complements by inverters in the DAC switch drivers; the comparator bench at ss_cold with a 10 uV input (row comparator_resolve) | comparator row in the README's table |
| R6 | CI time | time of every bench and the CI wall time in the README; the model's threshold search is the quant benches' bisection (benches/quant_mc.sp), all 15 slices at once, 7 decisions a slice (a 0.5 mV bracket), one run per corner and sample; KLU and a 25 ns maximum step in the loop deck; faults aimed at short rows (ota1 rows; the model's dr for int1_ci_half; logic_bench) | measured (README): the model bench costs about 5 core-minutes a run, 4 of them the bisection; CI stays over the 30 minutes aimed at (README) |
| R7 | the noise budget did not add up | benches/model.py and model/params.py: kT/C of both integrators at the corner's temperature and the extracted DAC1 capacitance, OTA1's in-band noise and its folded white floor (.noise estimates), INT2's shaped kT/C, each printed in V^2 against the architecture's budget; dr (model) at every corner | the sign-off run of 2526cfb (2026-12-23): dr 89.54 / 89.82 / 88.57 dB nominal at tt / ss_cold / ff_hot, 88.41 dB least (ff_hot sample 9; limits 84 and 88); at tt kT/C 1.21e-10, OTA1 in band 2.0e-11, OTA1 folded 1.63e-10 (over its 0.8e-10 budget: a white floor of 14.2 nV/rtHz), quantization at -60 dBFS 2.61e-10 V^2; met, the terms in the datasheet |
| R8 | a = 0.9 fails qnoise_gain on its own statistic | design/levels/study.py chose a = 0.96, N = 139 on the row's statistic (dense grid, two bins, 2^16 records, ten seeded draws); the model bench keeps that statistic (21 levels of -60..-20 dBFS, two bins, 2^16 records) with the extracted ladder's thresholds under each sample's mismatch from the bisection | the sign-off run of 2526cfb (2026-12-23): qnoise_gain 3.97 / 3.85 / 4.14 dB nominal at tt / ss_cold / ff_hot, but 2.29 dB at tt sample 7 and 2.14 dB at ff_hot sample 7 (limit 3): missed, on the pending list with docs/attempts/qnoise_gain.md; open |
| R9 | the start-up figure passes a dead bias | measure/settle.py: last time outside 5 %, no value outside the current window or with the start-up branch on; fast and slow ramps; tests/test_settle.py (dead bias, late settling, garbled input) | startup_bias in the README's table |
| 2-1 | phase margin taken only in the integrating phase | ota1 and ota2 benches: loop gains in PHI1 and PHI2, each with that phase's switch states and loads, differential and common mode; the row takes the lower | run at every corner by signoff |
| Q1 | the quantizer's thresholds moved with V2's common mode | each slice samples its taps on capacitors in PHI2 and takes V2 in PHI1D, so that a two-input pair sees only the difference (ip/preamp.sp); the quant bench (benches/quant.sp) finds every threshold by bisection (7 decisions a slice, a 0.5 mV final bracket, starting 0.1 mV off each table threshold so that no first decision is a tie; it took 12, a 16 uV bracket, until that start was mended, and 12 against 7 at tt moved no threshold by more than 0.16 mV; quant_mc, which the model bench runs, takes 7 too) with V2 from OTA2 at its own common mode and 0.1 V either way, at every corner (row quant_thr_err, 5 mV), and under 30 mismatch samples at tt (benches/quant_mc.sp, row quant_thr_mismatch, 9 mV at 3 sigma); OTA2's window rows narrowed to 0.85-0.95 V; the loop's post script counts decisions on the wrong side of their thresholds (measure/inloop.py, rows loop_wrong_side, 5 mV) | quant and loop rows in the README's table |
| Q2 | decisions near a threshold were set by the solver | the quant benches run at reltol 1e-4 (a search at 1e-3 ended 16 mV from the thresholds: a 12-step search, quant_mc deck at tt, outside the sign-off); the staircase case of the quant bench (row quant_staircase: every slice monotonic from -8 to +8 mV in 1 mV steps); the loop deck forces a time point every nanosecond around the comparators' decisions (without it the latches resolved inside one step and 3 of 4 cycles of a short check held wrong bits; with it every decision of a 14-cycle check matched V2 against the table, at 1.65 times the run time), now from 8 ns before to 22 ns after CLKC's rise as a probe run measures it at the corner (benches/loop.py), and its in-loop check judges every decision; the cost is in the README's time table | quant_staircase and loop_wrong_side in the README's table |
| Q3 | OTA1's in-band noise is four times its budget | ip/ota1.sp resized for flicker (low-threshold pair 120/1, sources 140/2, sinks 48/8, a replica for the CMFB level, 0.5 pF CMFB caps); benches/ota1.sp prints noise_uvrms, a .noise estimate of OTA1 open loop at its PHI2 operating point, 20 Hz-20 kHz, and checks that poly resistors make noise (noise_res_ratio); row ota1_noise (max 7 uVrms). `signoff sim signoff/adamod.toml ota1 --corner tt/ss_cold/ff_hot`, 2026-12-23, schematic: 4.47 / 3.86 / 5.28 uVrms (30.5 / 27.2 / 33.7 before), every other OTA1 row met, 78.1 uA at tt | met at every corner on the schematic; the model's dr with each noise term met (R7) |
| Q4 | the integrators' coefficients drifted over the cap corners | Ci1 of 278 and Ci2 of 139 DAC unit cells (ip/int1.sp, ip/int2.sp, the ota2 bench likewise); int1_step prints coef (INT1) and the new int2_step prints coef_dac and coef_v1 (INT2) at every corner: `signoff sim signoff/adamod.toml int2_step --corner tt,ss_cold,ff_hot` (2026-12-23, schematic) read coef_dac 0.9987 / 0.9991 / 0.9979 and coef_v1 1.0025 / 1.0017 / 1.0041 (V1's steps then at V2 = +0.54 to +0.20 V; taken about V2 = 0 since commit 9b06035: 0.9988 / 0.9991 / 0.9981, docs/attempts/int2_coef_v1.md); rows int2_coef_dac and int2_coef_v1 (0.5 %) | int2 rows checked by that run; int1_step in the README's table |
| Q5 | the comparators fired while OTA2's CMFB kicked V2 | CLKC rises about 145 ns after PHI1D (an RC delay in ip/clkgen.sp); the quant bench drives each V2 from OTA2 with the other slices' switched load and prints v2_unsettled_mv, V2's distance at the decision from its value at the end of PHI1 | comparator_resolve and quant rows in the README's table |
| Q6 | gain and bandwidth figures ignore the sign | benches/ota1.sp and benches/ota2.sp read the gain and unity-gain frequency only when the open-loop transfer's real part at 10 Hz is positive; a second fault entry (ota1_crossed_drains_gain, fails = spec:ota1_gain). The patch applied to a copy of the tree, `signoff sim signoff/adamod.toml ota1 --corner tt/ss_cold/ff_hot`, 2026-12-23: no gain_db or ugb_mhz at any corner (ota1_gain, ota1_ugb not measured), ota1_pm -96.7 / -102.8 / -97.2 deg | run on the patched copy; the clean benches print both figures at every corner |
| Q-minor | the bias start-up pull-up sat in a model bin with a negative Pclm; bench headers described switches the decks no longer had | ip/bias.sp: three 0.7/20 PMOS in series, in the bin with a positive Pclm (the kit's model check passes at the three corners); startup_bias at every corner; every bench header says what its deck does and names its last run | startup_bias in the README's table |
| S3 | INT1's coefficient 6.3 % high and no row saw it (Ci1 a schematic beside the extracted DAC1 array) | Ci1 drawn in the first DAC's array (layout/dac1_array.tcl, design/levels/gen_dac.py): 278 units a side of the same cell with the same bottom-plate stub, in columns of their own interleaved with the element columns in a plan symmetric about the centre, inside the dummy ring, its top plate on the summing node; ip/int1.sp uses it; the dac1 bench prints ci1_pf and ctot_ci1_ratio, from which the model takes ratio1; row int1_coef (int1_step's coefficient within 0.5 % of 1/2); the planted fault int1_ci_half now in the generator's Ci1 count, with a build step | `signoff run -j 2 signoff/dac1_array.toml` (2026-12-24, commit 8906ba7): SIGNOFF PASS (drc, lvs, pex, rows, layout fault), ctot_ci1_ratio 0.49999 at tt / ss_cold / ff_hot (0.49991 to 0.50006 over 30 mismatch samples at each; dac1_level_error 0.0182 / 0.0179 / 0.0185 %FS at 3 sigma, `signoff sim signoff/adamod.toml dac1 --corner tt,ss_cold,ff_hot --samples 30 -j 2`); `signoff sim signoff/adamod.toml int1_step --corner tt,ss_cold,ff_hot -j 2` (same commit, extracted array): coef 0.49989 / 0.49995 / 0.49981, int1_coef met; model with no mismatch (`signoff sim signoff/adamod.toml model --corner C --samples 0`, 2026-12-24): c1 0.99973 / 0.99978 / 0.99959 at tt / ss_cold / ff_hot (1.0627 at tt before), dr 89.77 / 90.54 / 89.11 dB; the fault on a patched copy: dr 12.8 dB at tt (caught); closed on these runs, the whole sign-off run not yet repeated |
| S-minor (ota1 load) | the ota1 bench loaded OTA1 with single plates | benches/ota1.sp instantiates the drawn array (dac1_array, extracted: Ci1 and DAC1 with their top-plate and bottom-plate wiring) | `signoff sim signoff/adamod.toml ota1 --corner tt,ss_cold,ff_hot -j 2` (2026-12-24, commit 65d8736): ugb_mhz 15.95 / 16.52 / 15.91 (24.82 / 26.10 / 25.21 before), pm_deg 85.8 / 82.2 / 84.8 (83.1 / 76.7 / 82.7), every ota1 row met; figures in the bench's header |
| S1 | the qnoise_gain figure was not its row (DAC1's element mismatch counted as quantization noise on the drawn side only) | benches/model.py and model/params.py: the row's figure qnoise_gain_db has both sides with the DACs as drawn (weights n_i / N on the drawn side, 1/15 on the uniform side), the sample's thresholds and comparator offsets from the bisection on both, harmonics counted alike (measure/qgain.py); the old figure is printed as qnoise_gain_asbuilt_db, information only, and the README and datasheet say that it is not the row | `signoff sim signoff/adamod.toml model --samples 10 -j 3` (2026-12-24, commit e1795a2; model, extracted arrays, schematic blocks): least 3.52 dB at ff_hot sample 9, 3.60 dB at tt sample 5, 3.77 dB at ss_cold nominal (limit 3; all 33 runs met); the sign-off run's figures in the README's table |
| S2 | the figure moved with the seventh digit of a parameter | measure/qgain.py: at each of the 42 cells the mean in-band noise of three records that differ only in the tone's start phase, for both sides; qnoise_gain_spread_db, the jackknife standard error over the phases, printed beside it; tests/test_qgain.py (known answers, equal sides give 0 dB, a swap flips the sign, the least picked in both orders, short or garbled records fail); model/qgain_study.py reruns the estimator from a run's parameters at full precision or rounded (`--digits`) | the same run: spreads 0.02 to 0.66 dB; least minus spread 3.18 dB at its smallest (tt sample 10: 3.66 - 0.49), 3.27 dB at ff_hot sample 9 (3.52 - 0.24), so the least clears 3 dB by more than its spread in all 33 runs; `python3 model/qgain_study.py --digits 6` on tt sample 5 and tt nominal (2026-12-24): 3.61 and 4.03 dB against 3.604 and 4.033 at full precision (the old estimator had moved 0.4 dB); the levels were not chosen again (a = 0.96, N = 139) |
| S6 | one cycle of the transistor loop left the loop's equations | the cause found on the sign-off deck of 272d60e rerun with V1, V2, the summing nodes, top and bottom plates, the phases and T saved: all 15 SR latches flipped at the first time point after an 18 ns step that ended on CLK's rise (cycle 173; one to nine bits in cycles 97, 135, 153, 171), while the comparators were in reset: the solver's, not the circuit's (docs/failures.md); the deck now forces points 3 ns and 1 ns ahead of each CLK edge (benches/loop.py); rows loop_t_hold (measure.inloop t_hold_breaks: cycles in which T changed between its decision and the next CLKC rise, max 0) and loop_v2_step (measure.loopstep: the largest departure of a cycle's V2 step from the equations with the loop's own V1 and codes, max 20 mV), each with tests (known answers, planted breaks and a planted stray step found, garbled input fails) | `signoff sim signoff/adamod.toml loop --corner tt --at vin=0.4 --samples 0` on the 272d60e copy (2026-12-24): err_pct 0.18385 (as in its sign-off run), departures 288 / 190 / 23 / 13 / 13 mV in the flip cycles, t_hold_breaks 5 (the figure run on its files); the same deck at reltol 1e-4, 120 cycles (by hand, 2026-12-24): no flip, every step within 0.4 mV; the deck as it stands at tt, +0.4 FS (commit 94141d6): t_hold_breaks 0, v2_step_err_mv 0.63, err_pct 0.016 %FS; the sign-off run's figures of both rows in the README's table |
| S-minor (comparator margin) | comparator_resolve took its margin to PHI2D, though the decoder takes T at CLK's fall | benches/comparator.sp: resolve_margin_ns to CLK's fall, the first edge that reads T; resolve_margin_phi2d_ns (the DACs' margin) printed beside it | comparator_resolve in the README's table (the sign-off run) |
| S-minor (product wiring) | the quant bench searched each slice with its own V2, never as the modulator wires them | benches/quant_product.sp: the quant cell as the modulator wires it, one V2 from OTA2 for all 15 slices, test points about 6 mV either side of every threshold; measure/thresholds.py mode 2 (product_wrong_side_mv, product_reach_mv), with tests; row quant_product_wiring (tt) | `signoff sim signoff/adamod.toml quant_product --corner tt` (2026-12-24): no decision on the wrong side, reach 8.97 mV (about 12 core-minutes); the sign-off run's figure in the README's table |
| S-minor (preamp budget) | the 15 preamps draw about 68 uW against the architecture's comparator budget | the datasheet's power by block carries a budget column: the slices' budget raised from 15 to 75 uW for the preamps' two-input front ends that Q1 needed, the total budget 400 uW (docs/gen_results.py, with tests) | the datasheet's power table from the sign-off run |
| S-minor (OTA2 swing) | no transistor run of OTA2 at the model's -3 dBFS swing | benches/int2_step.sp: cycles 16-28 take V2 to +0.567 / -0.577 V, past the model's -3 dBFS peak; swing_err_pct, INT2's step there over its step at +0.1 V, less 1 (fixed: ngspice's > in a let line is a redirection, docs/failures.md); row int2_swing (0.5 %) | `signoff sim signoff/adamod.toml int2_step --corner tt,ss_cold,ff_hot` (2026-12-24): -0.021 / -0.015 / -0.037 %; the sign-off run's figure in the README's table |
| S-minor (reference power) | a reference pin that sinks current was counted as power returned | benches/loop.sp: power_uw is both supplies' mean power plus each reference pin's by its size (VREFN's mean power is negative: the reference's driver spends it absorbing the charge); the datasheet's power section counts the pins the same way and stops if the row's figure is not that count | the power row and the datasheet's pin table from the sign-off run |
| S-minor (SNDR title) | the SNDR plot's title was cut off | docs/gen_plots.py wraps its titles; docs/sndr.png written again from the sign-off run | the datasheet's plots |
| S4 | CI at its time limit | quant_mc folded into the model bench: one bisection a corner and sample serves quant_thr_mismatch and the model rows, and samples 11-30 at tt, which only quant_thr_mismatch reads, run the bisection alone (tests/test_model_samples.py); the quant bench's search at 7 decisions (12 moved no threshold by more than 0.16 mV at tt, at 1.5 times the cost); the model and loop benches print their own CPU minutes; the quantizer's long rows first and the short mismatch rows last in the configuration (signoff starts runs in the order of the rows, the locked file's first); the loop deck's couplings below 0.5 fF dropped, and the window and bypass tried and taken back (docs/loop_speed.md) | open in part: the loop model now compiled by Verilator (the same files as Icarus byte for byte, tests/test_model_run.py; model bench at tt 3.40 CPU-minutes) and the quantizer's long runs ordered first: a clean-clone CI of ef5852d (2026-12-24, 8 cores, nothing beside it) took 83 minutes of wall time and 602 CPU-minutes (from 129 and 837 at a236bb6), SIGNOFF PASS for all three configurations; over the 45 minutes aimed at, since 602 CPU-minutes are 75 minutes on 8 cores with no core idle; a 2-core machine would need about 5 hours, over CI's 120 minutes (the README's CI paragraph) |
| S5 | the crossings ran only the loop | crossings/run.py runs each block's shortest bench and the loop at the 12 crossings, one job a bench and corner (`make crossings`), with a table per bench; a row is judged only by jobs at its own points | fixed: run on commit 361ad3e (2026-12-24, docs/crossings.md): every row met at every crossing and in the overload run but int2_coef_v1, +0.5024 % against +/-0.5 % at ff, 1.71 V, 70 C; its cause, INT2's leak in V1's steps taken at V2 = +0.54 to +0.20 V, and the figure taken about V2 = 0 as DAC2's is (benches/int2_step.sp, docs/attempts/int2_coef_v1.md, docs/failures.md); int2_step again at the 12 crossings on commit 9b06035: -0.08 to -0.23 %, met at all 12 |
| qnoise_gain near 10 kHz | the offsets' even part gave a second harmonic near the band's top: 1.53 dB at ff_hot sample 7 | tone bin 503 in the grid; slice offset storage, preamp load doubled (ip/preamp.sp) | qnoise_gain, README's table |
