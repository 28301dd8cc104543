# ADAMOD: a companding audio sigma-delta modulator on SKY130

ADAMOD is an audio-band, second-order, 16-level (4-bit) switched-capacitor sigma-delta
modulator for a hearing-aid or wearable audio SoC, on SKY130 1.8 V devices: 1.28 MS/s,
OSR 32, 20 kHz bandwidth, 1.71 to 1.89 V, 0 to 70 C. Its flash quantizer and both feedback
DACs follow one atanh law, fine levels near mid-code and coarse ones at the ends, so small
signals see less quantization noise than uniform 4-bit levels would give; a 16-entry
look-up table in the logic linearises the output. There is no dynamic element matching.

The macro sits between a microphone front end (its input, VINP/VINN, a differential level
about VCM) and a decimator (its output, the linearised code y, or the thermometer code T
itself). The clock (1.28 MHz) and the references (VREFP 1.4 V, VREFN 0.4 V, VCM 0.9 V) come
from outside; full scale FS = VREFP - VREFN = 1.0 V differential.

## Block diagram

```
 VINP/VINN --+------------------------------+
             v                              v
  [DAC1 array: samples X in PHI1]   [DAC2 array: samples X]   [Cs2: samples V1]
             | PHI2: bottom plates to VREFP/VREFN by T              |
             v                              v                        v
          INT1 (ota1, Ci1) ---V1---->  INT2 (ota2, Ci2) ---V2--> QUANT --T[14:0]--> adamod_dec --> y, code
             ^                              ^                 15 x (SC input,        ones count,
             +--------- T[14:0] (SR latches; complements by inverters)  preamp,      look-up table
                                                               StrongARM) on the
                                                               atanh ladder
  CLK --> clkgen --> PHI1, PHI1D, PHI2, PHI2D, CLKC          bias --> ota1, ota2, preamps
```

Loop: V1[n+1] = V1[n] + (X[n] - Y[n])/2, V2[n+1] = V2[n] + 2k (X[n] + V1[n] - Y[n]),
Y = L(Q(V2/k)), k = 0.5; a = 0.96, N = 139 unit capacitors per DAC side
(design/levels/levels.json). Ports and conventions: docs/interfaces.md.

## Design notes

- Quantizer thresholds at V2's real common mode (design review Q1). Each slice samples its
  two taps on its own 206 fF capacitors in PHI2, gate nodes held at VCM, and takes V2 in
  PHI1D, so a two-input preamp sees alpha ((V2P - V2N) - (TAP(i) - TAP(14-i))) and only a
  common mode, which it rejects (ip/preamp.sp). The quant bench (benches/quant.sp) finds all
  15 thresholds by a 12-step bisection with each V2 driven by OTA2 itself; with V2's common
  mode where OTA2 puts it and 0.1 V either way, the largest error was 1.73 mV at ss_cold,
  1.21 at tt, 0.77 at ff_hot (`signoff sim ... quant --corner tt,ss_cold,ff_hot`,
  2026-12-23, extracted ladder, other blocks schematic), against 5 mV; the sign-off run's
  figures, and the 30 mismatch samples of benches/quant_mc.sp, are in the table below.
  OTA2's output-window rows are 0.85 to 0.95 V, inside the range the bench covers.
- Decision timing (Q5). CLKC rises about 145 ns after PHI1D (an RC delay in ip/clkgen.sp),
  when V2 has recovered from OTA2's CMFB step and the slices' own step: at the decisions V2
  was within 0.13 mV of its held value (quant bench, v2_unsettled_mv).
- Solver tolerance (Q2). Decisions near a threshold are the solver's at loose tolerances.
  The quant benches run at reltol 1e-4: at 1e-3 the search ended 16 mV from every
  threshold. At reltol 1e-4 a 1 mV staircase from -8 to +8 mV about each threshold is
  monotonic for all 15 slices at every corner (row quant_staircase); a staircase run costs
  8 to 14 core-minutes, a search 5 to 14. The loop deck keeps reltol 1e-3 but forces a time
  point every nanosecond in the window where CLKC rises: without it the latches, firing far
  from any source breakpoint, resolved inside one time step and 3 of 4 cycles of a short
  check held wrong bits; with it every decision of a 14-cycle check was right, at 1.65
  times the run time (xtrtol = 1 or reltol 1e-4 did the same at 2.7 times). The loop's post
  script judges every decision of the sign-off runs (rows loop_wrong_side).
- Integrator coefficients (Q4). Ci1 is 278 and Ci2 139 of their DAC's unit cells, so the
  coefficients are count ratios at every cap corner; INT2's one-transfer bench
  (benches/int2_step.sp) reads coef_dac 0.9987 and coef_v1 1.0025 at tt (schematic).
  Against the extracted DAC1 array, whose wiring adds about 1.8 fF a unit, INT1's
  coefficient reads 6.6 % high (int1_step, tt).
- OTA1's noise (Q3): a low-threshold 120/1 input pair, 140/2 sources and 48/8 sinks bring
  its in-band input-referred noise to 4.47 / 3.86 / 5.28 uVrms at tt / ss_cold / ff_hot, a
  .noise estimate (ngspice has no periodic noise analysis), against 7 uVrms (row ota1_noise).

## Layout

The first DAC's array (ip/dac1_array.sp, 139 units a side) is drawn by layout/dac1_array.tcl
from the level table: 14 rows by 20 columns of cap_mim_m3_1 units from the kit's generator,
P and N columns interleaved, each element's P and N units point-symmetric about the centre,
a ring of dummies on VSS, one top-plate net a side, and the bottom-plate tracks and trunks
under VSS metal so that each element's coupling to the top plates scales with its units
(design review R3). signoff/dac1_array.toml signs it off alone (drc, lvs, pex, its
systematic level error and non-proportional coupling, and the planted layout fault), and
signoff/adamod.toml simulates its extracted netlist.

![dac1_array](docs/dac1_array.png)

docs/dac1_array.png and docs/ladder.png: `make layout-png` on the GDS of `make layout`
(layout/plot_layout.py, the kit's KLayout layer colours).

The reference ladder is drawn: `layout/ladder.tcl` (Magic, run by `make layout`) places the
kit's own res_high_po_5p73 cell (Magic's sky130 device generator) 556 times, in two halves
mirrored about TAP7 (left: VREFN to TAP7, right: VREFP to TAP7), each a serpentine of 31
units a row over 9 rows joined head to head on metal1, one dummy at each row end, and the
15 tap capacitors (cap_mim_m3_1, 30 x 30 um, same generator) in a row below. The unit size,
the units per segment and the capacitor size come from design/levels/gen_ladder.py (its
`--tcl` output), the same values that write ip/ladder.sp, so a change of the table redraws
both. 501 x 123 um; signoff's figure ladder.area_um2 is 61713.

![ladder layout](docs/ladder.png)

`signoff run -j 1 signoff/ladder.toml` (2026-12-23): drc (KLayout's deck and Magic's full
rules), lvs, pex and the planted layout fault (tests/faults/ladder_tap_slip.patch, caught by
lvs) pass, SIGNOFF PASS in 90 s of wall time on one core. Its row, the largest tap error of the extracted ladder alone at its
operating point, mean + 3 sigma of 30 mismatch draws: 0.619 mV at tt, ss_cold and ff_hot
(limit 1 mV). In signoff/adamod.toml the ladder's [[cell]] entry makes every deck that
holds it (ladder, quant, quant_mc, loop) simulate the extraction; the comparator bench
takes its two taps from sources through the ladder's resistance instead.

## The loop model and its agreement with the transistors

The rows dr, qnoise_gain and sndr_peak judge the real-number loop model (model/adamod_loop.sv,
run in Icarus), whose parameters come from block simulations of the same corner and
mismatch sample; model_agreement compares it with the transistors.

- `model` (benches/model.py, a command bench): in its run folder it simulates, each on one
  ngspice thread through signoff's corner header and netlist (model/blocks.py composes the
  decks as signoff does): OTA1 (benches/ota1.sp: gain, UGB, in-band noise and its white
  floor, .noise estimates), OTA2 (benches/ota2.sp: gain, UGB, V2's common mode), both
  DACs' element charges by AC (benches/dac1.sp on the extracted array, benches/dac2.sp),
  the integrators' unit cells (benches/unitcap.sp; Ci1 and Ci2 are counted from
  ip/int1.sp and ip/int2.sp), and the quantizer's thresholds by the bisection of
  benches/quant_mc.sp on the extracted ladder with the sample's mismatch, V2's common mode
  where OTA2 holds it. model/params.py turns them into the model's leaks, coefficients,
  thresholds, DAC weights and thermal noise (kT/C of both integrators at the corner's
  temperature and extracted capacitance, OTA1's in-band noise and its folded white floor),
  each printed with its source. The model then runs 2^16-sample records: qnoise_gain_db is
  the least, over -60..-20 dBFS in 2 dB steps at two tone bins, of uniform 4-bit levels'
  in-band noise less the drawn levels' (no thermal noise; the uniform quantizer gets the
  same threshold errors); dr_db is 60 dB plus the least SNR of a -60 dBFS tone at two bins;
  sndr_db the least SNDR at -3 dBFS. The nominal run at each corner also writes the
  datasheet's curves (curves.json; docs/gen_plots.py). A run costs about 5 minutes of one
  core, 4 of them the bisection.
- `loop` (benches/loop.py, a command bench): the whole modulator (benches/loop.sp), then the
  same block simulations and the model on the same DC input and cycles: model_gap_pct
  (row model_agreement) is the difference of the two mean decoded outputs in % of FS, and
  model_wrong_side_mv beside loop.wrong_side_mv gives both loops' in-loop threshold figure.
- The planted fault int1_ci_half (tests/faults/int1_ci_half.patch: Ci1 drawn as 139 cells
  in place of 278) doubles INT1's coefficient; the model leaves its stable range and dr
  falls to 7.6 dB at tt (`signoff sim signoff/adamod.toml model --corner tt --samples 0` on
  a patched copy, 2026-12-23).

`signoff sim signoff/adamod.toml model --corner tt,ss_cold,ff_hot --samples 0`
(2026-12-23, nominal, drawn blocks extracted, others schematic): dr_db 89.52 / 90.23 /
88.47 dB at tt / ss_cold / ff_hot; at tt qnoise_gain_db 3.45 dB (least at -24 dBFS) and
sndr_db 79.26 dB. The sign-off run's figures, with the rows' mismatch samples, are in the
table below and in docs/datasheet.md.

## Logic: the decoder's bench, reset test and flow

The decoder, rtl/adamod_dec.sv, takes the thermometer code on CLK's fall, corrects bubbles
by counting ones and looks the count up in the 16-entry table of N L_j.  Two command benches
judge it, with no analog corner (their rows sit at tt):

- `logic` (benches/logic/run.py, `make logic`): the self-checking bench
  (benches/logic/adamod_dec_tb.sv) and the reset test (benches/logic/adamod_dec_reset_tb.sv),
  both in Icarus.  The stimulus is made each run with fixed seeds: 16384 thermometer words of
  the real-number loop model (four records with comparator offsets of sigma 0.04 V2/k that
  break the thresholds' order: 713 words with bubbles), hand-written bubbles (a lone 0 at
  every place among 1s, a lone 1 among 0s, all zeros, all ones), every one of the 2^15
  words, and resets.  Each cycle's code and y are checked twice (before CLK's fall: the
  previous value; after it: the new one) against an expectation computed in Python from
  design/levels/levels.json alone.  `failures` (row logic_bench) counts the mismatches and
  the cycles not checked.  The reset test starts with clk, rst_n and the code unknown, pulls
  rst_n low before the clock's first edge, runs the clock with the code unknown, releases the
  reset, resets again in mid-run with the code unknown, and counts every x or z output bit,
  eight samples a cycle from the first reset on (`unknown_outputs`, row logic_reset).
- `flow` (flow/run.sh, flow/config.mk, flow/constraint.sdc, `make flow`): the stock
  OpenROAD-flow-scripts flow on sky130hd, from the RTL to the routed and extracted block,
  run in the run folder ($SIGNOFF_DIR, or build/flow), at corners slow (ss, 1.60 V, -40 C)
  and fast (ff, 1.95 V, -40 C), both past the specification's supply and temperature
  ranges, with set_timing_derate 0.95 / 1.05 on every delay.  The clock is CLK at 781.25 ns;
  the code is taken as settled 320 ns after CLK rises (the comparators' 300 ns budget and
  20 ns for the phases) and the outputs leave 20% of the period to the next stage.
  flow/reports.py reads the flow's reports: `violations` (detailed-routing DRC plus
  antenna), `setup_slack_ns` and `hold_slack_ns` (worst over both corners).
- The planted fault tests/faults/logic_highest_one.patch turns the count into a transition
  encoder that takes the highest 1; signoff's fault run expects logic_bench to fail.

`signoff sim signoff/adamod.toml logic` and `signoff sim signoff/adamod.toml flow`
(2026-12-23, RTL and the routed block of that run):

| figure | value | row |
|---|---|---|
| logic.failures | 0 of 98786 checks in 49393 cycles | logic_bench (<= 0), met |
| logic.unknown_outputs | 0 in 20053 samples of 2507 cycles | logic_reset (<= 0), met |
| flow.violations | 0 (DRC 0, antenna 0) | flow_violations (<= 0), met |
| flow.setup_slack_ns | 60.72 (corner slow, therm to y) | flow_setup_slack (>= 0), met |
| flow.hold_slack_ns | 0.56 (corner fast, y's register to its output) | flow_hold_slack (>= 0), met |

The bench took 5 s and the flow 111 s (one thread).  On the same routed block with both
corners loaded, OpenSTA gave setup 60.72 / 68.26 ns and hold 2.01 / 0.56 ns at slow / fast,
and 61.26 / 68.40 and 2.13 / 0.61 ns without the derate (a check by hand, not a bench).
With the fault patch applied to a copy, the same `signoff sim ... logic` printed
failures = 67358 (1425 of them on the model's words, 430 on the hand-written ones).

## Results

The table is made from one whole `signoff run signoff/adamod.toml` by docs/gen_results.py
(run it after the sign-off run; it replaces only the section between its markers).
Rows still open are on the pending list, each with its reason.

<!-- results: generated by docs/gen_results.py from a signoff run; do not edit by hand -->

From the signoff run inside `bash .ci/run` on a clean clone of commit 3a25fdc (2026-12-23), verdict: OPEN. The decks simulate the drawn blocks (the ladder, the first DAC's array) from their extracted layouts and every other block from its schematic; 'judged on' is signoff's record of the run (schematic where any block of the deck was a schematic). A row's figure at a corner is its worst over that corner's points and, for rows with samples, the row's statistic. Blank: not run at that corner.

| row | limit | tt | ss_cold | ff_hot | judged on | stands |
|---|---|---|---|---|---|---|
| dr | >= 84 dB |  |  |  | - | pending |
| qnoise_gain | >= 3 dB |  |  |  | - | pending |
| sndr_peak | >= 60 dB |  |  |  | - | pending |
| model_agreement | <= 0.5 %FS |  |  |  | - | pending |
| ota1_gain | >= 50 dB | 75.44 | 77.41 | 71.74 | schematic | met |
| ota1_ugb | >= 8 MHz | 24.82 | 26.1 | 25.21 | schematic | met |
| ota1_pm | >= 60 deg | 83.07 | 76.72 | 82.7 | schematic | met |
| ota1_cm_pm | >= 45 deg | 80.45 | 78.84 | 80.96 | schematic | met |
| ota2_pm | >= 60 deg | 86.69 | 88.45 | 85.32 | schematic | met |
| ota2_cm_pm | >= 45 deg | 91.46 | 96.96 | 89.74 | schematic | met |
| startup_bias | <= 20 us | 1.645 | 1.499 | 1.194 | schematic | met |
| dac1_level_error | <= 0.1 %FS | 0.02047 (3sigma of 30 samples) | 0.02007 (3sigma of 30 samples) | 0.02086 (3sigma of 30 samples) | schematic | met |
| power | <= 450 uW | 334.1 (vin=0.4) |  |  | schematic | met |
| loop_dc | <= 0.5 %FS | 0.2878 (vin=0.4) | 0.03197 (vin=0.4) | 0.01599 (vin=0.4) | schematic | met |
| loop_dc_typical | <= 0.5 %FS | 0.1918 (vin=-0.7) |  |  | schematic | met |
| logic_bench | <= 0 |  |  |  | - | pending |
| logic_reset | <= 0 |  |  |  | - | pending |
| flow_violations | <= 0 |  |  |  | - | pending |
| flow_setup_slack | >= 0 ns |  |  |  | - | pending |
| flow_hold_slack | >= 0 ns |  |  |  | - | pending |
| ota1_out_cm_phi2 | >= 0.8 and <= 1 V | 0.9006 | 0.8787 | 0.9228 | schematic | met |
| ota1_out_cm_phi1 | >= 0.8 and <= 1 V | 0.898 | 0.8767 | 0.9195 | schematic | met |
| ota2_out_cm_phi2 | >= 0.85 and <= 0.95 V | 0.9097 | 0.8825 | 0.9379 | schematic | met |
| ota2_out_cm_phi1 | >= 0.85 and <= 0.95 V | 0.9056 | 0.8797 | 0.933 | schematic | met |
| ota1_noise | <= 7 uVrms | 4.474 | 3.863 | 5.283 | schematic | met |
| ladder_thr_err | <= 1 mV | 0.1822 | 0.4446 | 0.08044 | schematic | met |
| ladder_tap_mismatch | <= 1 mV | 0.6037 (3sigma of 30 samples) |  |  | schematic | met |
| comparator_resolve | >= 0 ns | 241.9 | 199.1 | 275.1 | schematic | met |
| quant_thr_err | <= 5 mV | 1.206 (dcm=0.1 mode=0) | 1.732 (dcm=0.1 mode=0) | 0.769 (dcm=0 mode=0) | schematic | met |
| quant_thr_mismatch | <= 9 mV | 7.885 (3sigma of 30 samples) |  |  | schematic | met |
| quant_staircase | <= 0 | 0 (mode=1) | 0 (mode=1) | 0 (mode=1) | schematic | met |
| int1_step | <= 0.05 %FS | 0.005818 | 0.008149 | 0.008339 | schematic | met |
| loop_wrong_side | <= 5 mV | 0.03785 (vin=0.4) | 0.3468 (vin=0.4) | 0.7325 (vin=0.4) | schematic | met |
| loop_wrong_side_typical | <= 5 mV | 1.979 (vin=-0.7) |  |  | schematic | met |

Time of each bench in that run (one ngspice thread a run, so the sum over its runs is its core-minutes):

| bench | runs | core-minutes |
|---|---|---|
| comparator | 3 | 8.2 |
| dac1 | 90 | 7.2 |
| int1_step | 3 | 5.3 |
| ladder | 33 | 17.3 |
| loop | 5 | 376.1 |
| ota1 | 3 | 0.5 |
| ota2 | 3 | 0.5 |
| quant | 12 | 134.7 |
| quant_mc | 30 | 196.7 |
| startup | 3 | 6.2 |
| all | 185 | 752.7 |

<!-- end of generated results -->

## Tools the project needs

- `signoff`, the sign-off command installed on this machine (`signoff help`). It is the
  project's sign-off: its last line is the verdict, and only **SIGNOFF PASS** is signed
  off. SIGNOFF OPEN means that everything that failed is on the pending list
  (signoff/pending), which CI prints.
- ngspice 45 (with XSPICE d_cosim), Icarus Verilog 13, Python 3 with numpy and pytest, GNU
  make, and the sky130A kit under $PDK_ROOT.
- For the drawn blocks (the ladder and the first DAC's array): Magic 8.3 (with the kit's
  sky130A device generators) draws and extracts, Netgen matches, KLayout runs the kit's DRC
  deck; KLayout's Python module plots.
- For the decoder's flow: OpenROAD-flow-scripts at $FLOW_HOME (/opt/orfs/flow) with OpenROAD,
  Yosys (its slang front end reads the SystemVerilog) and KLayout (the flow's GDS), and
  /usr/bin/time, which the flow's steps call.

## Build, test, simulate

    make build                      # regenerate from design/levels; compile the decoder for d_cosim;
                                    # draw the ladder and the first DAC's array (make layout,
                                    # build/layout/)
    make layout-png                 # docs/ladder.png and docs/dac1_array.png from the GDS
    make test                       # the test command: pytest of the measurement and generator code
    make sim BENCH=ota1 CORNER=tt   # one bench at one corner (signoff sim)
    make logic                      # the decoder's bench and reset test in Icarus (build/logic)
    make flow                       # the decoder through the OpenROAD flow (build/flow)
    make signoff                    # the whole sign-off run, as CI runs it
    make crossings CORES=6          # outside CI: the loop at the 12 crossings that CI's corners
                                    # leave out, and an overload run; writes docs/crossings.md

CI is `bash .ci/run`: it installs what it uses, builds from source, runs `make test`,
prints signoff/pending and runs `signoff run` on each configuration in signoff/.

The time of each bench in the sign-off run is under the results table. `bash .ci/run` on a
clean clone of commit 3a25fdc (2026-12-23, this machine: 8 cores) took 6135 s (102 minutes)
of wall time, 753 core-minutes, and ended SIGNOFF OPEN for signoff/adamod.toml (all that
failed is on the pending list) and SIGNOFF PASS for signoff/dac1_array.toml and
signoff/ladder.toml; for its first 25 minutes three crossing runs and the overload run shared
the cores (docs/crossings.md).  That is far over the 30 minutes aimed at: the five loop runs
(about 75 minutes of wall time each, 376 core-minutes: the comparators' time points,
docs/failures.md) set the length, and quant_mc's 30 samples (197 core-minutes) and the 12
quant runs (135) most of the rest.  On a 2-core machine this would not fit CI's 120 minutes.
In the table, 'schematic' for rows whose decks hold the drawn ladder or DAC array means that
some other cell of the deck (the switches' standard cells, say) was a schematic: the drawn
blocks themselves are simulated from their extraction there.  Two rows came after that run:
int2_coef_dac and int2_coef_v1 (INT2's coefficients, within 0.5 %), whose bench signoff did not run there
for want of a row; `signoff sim signoff/adamod.toml int2_step --corner tt,ss_cold,ff_hot`
(2026-12-23, schematic) read coef_dac_err_pct -0.13 / -0.09 / -0.21 and coef_v1_err_pct
+0.25 / +0.17 / +0.41 at tt / ss_cold / ff_hot.

## Where things are

| folder | what |
|---|---|
| ip/ | one block a file: hand-written SPICE subcircuits (leaf cells and the parents int1, int2, quant, adamod) |
| design/levels/ | the level table and its generators (DAC arrays, ladder, look-up table), and the levels study |
| rtl/ | adamod_dec.sv, the decoder, and its generated look-up table |
| flow/ | the decoder's OpenROAD flow: run.sh, config.mk, constraint.sdc, and reports.py, the reader of its reports |
| benches/ | plain ngspice decks, one a bench; benches/cosim/ wraps the decoder for d_cosim; benches/logic/ holds the decoder's Icarus benches and their command |
| layout/ | Magic scripts of the drawn blocks: dac1_array.tcl (the first DAC's array: common centroid, dummy ring, shielded trunks; placement.py checks its placement) and ladder.tcl (the reference ladder, mirrored halves); plot_layout.py draws a GDS to a PNG |
| measure/ | post scripts of the benches (loop error, the loop's wrong-side decisions, the quantizer's thresholds, start-up settling, spectra), with tests in tests/ |
| model/ | the real-number SystemVerilog loop and its runner |
| signoff/ | the sign-off configurations (adamod.toml; ladder.toml and dac1_array.toml, the drawn blocks alone), the locked limits (a byte copy), the pending list |
| crossings/ | `make crossings`: the configuration of the corners that CI leaves out, and its runner (outside CI) |
| docs/ | interfaces, review table (review.md) and the review cases (design_review.rst), design failures, attempts, crossings, plots |
