# Design failures met, with cause and fix

Each entry names what was seen, in which run, the cause found and the fix made.

## Loop overload from the comparators' kickback
- Seen: the whole-loop deck at tt, +0.4 FS, first 15 cycles (schematic, a shortened copy of
  benches/loop.sp without the decoder): V2 grew to about 1.1 V differential and stayed
  there, while comparator 14 (threshold k t_15 FS = 0.40 V) gave 0 in most cycles. V2 fell
  by up to 0.7 V on one side within a few ns of CLKC's rise and came back in about 70 ns.
- Cause: the 15 StrongARM latches sat straight on V2P/V2N. When CLKC turns their tails on,
  the input devices that conduct draw channel charge from their gates (about 57 fF per
  device, 15 devices per side); V2 is held only by OTA2 through Ci2, so the decision was
  taken on a V2 kicked by hundreds of mV, unequally on the two sides. Far from balance the
  wrong codes kept V2 beyond the ladder's range. With ideal unity buffers between V2 and the
  comparators (a debug copy), the same deck settled within |V2| < 0.3 V in four cycles.
- Fix: a static preamp per comparator (ip/preamp.sp: the four-input pair of the old latch,
  a 2.5 uA tail, 158 kOhm poly loads, gain near 3); the latch decides the preamp's outputs
  with its own reference pair held off. The kick seen on V2 at the decision fell to 1-2 mV
  and the loop settled within |V2| < 0.3 V in the same 15-cycle run.

## The loop deck's .control could not compute the cycle times
- Seen: `let t21 = $&t0 + 20*$&tclk` in the loop deck's .control section failed, so the
  power average and the cycle-20 common modes had no window.
- Cause: a .param is not a vector in .control; the expression read undefined names.
- Fix: the times are .params of the netlist (t21, tc20) and reach .control by .csparam.

## The loop run was too slow for CI
- Seen: 15 cycles took 3 min 42 s (about 13 s a cycle; 200 cycles would take 43 min).
- Cause: the default sparse solver on a netlist of about a thousand devices, a 10 ns
  maximum step, and many saved nodes.
- Fix: `.options klu`, a 25 ns maximum step (the clock and comparator edges set their own
  breakpoints), and only the vectors that the figures need saved: about 5 s a cycle in a
  copy without the decoder.

## The decoder's bridges tripled the loop's time points
- Seen: the loop deck with the decoder (d_cosim and its bridges) took 40 minutes at tt and
  was stopped by signoff's time-out; 8 cycles gave 3955 accepted time points against 1421
  without the XSPICE part, all the extra ones near the clock edges. A deck with one
  adc_bridge on the (static) reset alone was as slow.
- Cause: with any XSPICE instance in a deck, ngspice tightens the truncation-error
  tolerance trtol from 7 to `xtrtol`, 1 by default.
- Fix: `.options xtrtol=7` in the loop deck (the analog part's own default): 1450 time
  points for the same 8 cycles, and the decoder's output unchanged in form.

## CI stopped at the pending list
- Seen: the CI run stopped after 4 s: `cat signoff/pending: No such file or directory`.
- Cause: the pending list was written but not committed.
- Fix: signoff/pending is committed; .ci/run prints it as it stands.

## The start-up post script crashed under numpy 2
- Seen: `python3 -m measure.settle startup` stopped with an AttributeError at tt.
- Cause: `np.trapz` no longer exists in numpy 2.
- Fix: the script computes its trapezoid mean itself.

## A settling time read 0 when the last crossing fell just after the ramp's end
- Seen: a hand-written case in tests/cases whose current left the 5 % band before the
  ramp's end and re-entered it after gave 0 us.
- Cause: only samples after the ramp's end were searched for the last crossing.
- Fix: the last band crossing over the whole record, less the ramp's end, floored at 0.

## The ladder's unit resistor was sized for current only
- Seen: ladder bench at tt, 30 mismatch draws: the worst tap error reached 1.8 mV
  (mean + 3 sigma) against the 1 mV tap budget of the architecture (Blocks and ports).
- Cause: the kit's head mismatch of res_high_po dominates a short, narrow unit (2.85 x 0.5 um).
- Fix: a 5.73 x 2.25 um unit of the same 200 Ohm: 0.48 mV (design/levels/gen_ladder.py).

## The taps moved 1.7 mV at each decision
- Seen: ladder bench, the quantizer on the ladder with V2 stepping: the taps sat 1.7 mV
  off just before each decision at all three corners (row ladder_tap_err, pending then).
- Cause: each step of V2 coupled through the four-input preamps' tails onto all the taps
  at once; the common shift drained only through the two end segments (about 0.46 us), so
  it had not died out by the next decision, and with that preamp a common shift of the
  taps moved the thresholds.
- Fix: the switched-capacitor slice input (ip/preamp.sp; design review Q1): the taps see
  only the slices' capacitors, in PHI2, and a slice's pair rejects its two taps' common
  mode.  The shift that the capacitors bring back from V2 is still there (2.45 mV single-
  ended at PHI2D's fall, ladder bench, tt, 2026-12-23, schematic of the quantizer), but the
  difference of a slice's two taps is 0.14 mV from the table at that instant, and the
  row now judges that difference (ladder_thr_err, 1 mV).

## The dac1 bench never used {vdd}
- Seen: signoff refused the dac1 bench at ss_cold and ff_hot.
- Cause: the deck drove the array from ideal sources only.
- Fix: each element through its real switch block and the top-plate switches, from {vdd}.

## The dac1 bench measured through the switches at 100 kHz
- Seen: an element-dependent loss of up to 1.4e-3 % at ss_cold with no mismatch,
  growing as f^2 (0.14 % at 1 MHz).
- Cause: the switch resistance in series with the rest of the array divides the current
  differently for each element.
- Fix: the AC runs use 1 kHz.

## The first integrator's transfer did not settle at ss_cold
- Seen: int1_step bench at ss_cold (schematic): level error 2.14 % FS, offset 7.1 mV. The
  same deck with a four times longer clock period gave 0.008 % FS.
- Cause: standard-VT transmission gates on nodes at or across VCM are nearly off at ss,
  1.71 V, 0 C: the 4/8 top-plate gate measured 18 kOhm at 0.9 V (0.4 kOhm had been
  assumed), the 1/2 input-sampling gate 91 kOhm. INT2's mid-rail gates had the same fault:
  0.1-2.2 mV left at the phase ends in a scratch deck of INT2 at ss_cold.
- Fix: a low-VT gate, tgate_lvt (nfet_01v8_lvt L 0.15, pfet_01v8_lvt L 0.35, wp = 2 wn),
  on every mid-rail switch of INT1 and INT2, sized for time constants of at most about
  4 ns at ss_cold; the reference switches stay standard-VT. int1_step then gave 0.0109 /
  0.0089 / 0.0173 % FS at tt / ss_cold / ff_hot. The benches' copies of these switches
  (ota1, ota2, startup, int1_step) follow the cells, and the ota2 bench's quantizer load is
  now the 15 preamps.

## The comparator bench assumed that the threshold equals the table's tap difference
- Seen: with the latch straight on V2, no decision toggled at +/-10 uV or +/-200 uV at tt
  and ss_cold, so every resolve figure was void.
- Cause: the kickback lands on V2 and on the taps, whose source impedances differ, and
  shifts the threshold.
- Fix: the bench finds the slice's own threshold by bisection in the same run, then
  decides +/-10 uV about it (with the preamp the shift is 13.7 uV).

## A B-source expression lost its brackets
- Seen: the comparator bench's first search step was 2 mV instead of 1 mV.
- Cause: ngspice puts a `{}` value into a B-source expression without brackets:
  `time - {tsrch-200n}` became `time - tsrch - 200n`.
- Fix: composite values go through single `.param`s.

## The OTA benches ran every corner at 1.8 V
- Seen: ss_cold and ff_hot runs of the ota1 and ota2 benches printed a 1.8 V supply.
- Cause: each deck set `.param vdd=1.8` after the corner's own value in signoff's header.
- Fix: the decks take vdd from the corner.

## The OTA benches read a light-load crossover in the integrating phase
- Seen: ota1's unity-gain frequency 199 MHz at ss_cold against 30 MHz at tt, and a PHI2
  margin of 124 deg at tt (ota1 and ota2 benches, schematic).
- Cause: the standard-threshold transmission gates at VCM (4/8 um on INT1's top plates,
  1/2 um in INT2) measure 18 kOhm and 91 kOhm at ss_cold (1.87 and 10 kOhm at tt); above
  1/(2 pi R C) the DAC no longer loads the summing node, so the loop gain levels off near
  gm R and the crossover falls on that shelf.
- Fix: the benches print the switch resistance (tsw_kohm) and take each margin as the worse
  of the first and last crossings; the switches themselves are resized in the integrators
  (low-threshold gates).

## The ladder's units read back as generic poly resistors
- Seen: the first match of the drawn ladder (`signoff extract signoff/ladder.toml ladder`)
  failed: "res_generic_po: 16 in the layout, 0 in the schematic; res_high_po: 0 in the
  layout, 16 in the schematic", every port short of its res_high_po ends.
- Cause: layout/ladder.tcl ran Magic's own full DRC (`drc style drc(full)`, `drc check`)
  before `gds write`. After that check this Magic wrote the unit's cell without its
  resistor implant (RPM, 86/20): the GDS held RPM only in the slivers between units, so
  the flattened layout had high-resistance poly marked with no RPM over it, which Magic's
  GDS reader takes for generic poly resistors (two terminals, no body).
- Fix: the script writes the GDS first and runs Magic's DRC after. The match then passed
  (netgen: circuits match uniquely; 576 units with the dummies, 15 MIMs).

## The ladder's substrate ring failed Magic's DRC
- Seen: the first drawing had 78 errors in Magic's full rules: li.5 and licon.7 at the
  four corners of the p+ ring, met1.4 (metal1 over mcon) all along it.
- Cause: the ring's tap contacts ran through its corners, where neither the local
  interconnect nor the p+ tap can extend past a contact in either direction; the mcon band
  was exactly as wide as its metal1.
- Fix: the tap contacts stop short of the corners (plain p+ under local interconnect
  there, as the generator draws its own guard ring), and the mcon band sits 0.06 um
  inside its metal1. Magic's DRC count became 0, and signoff's drc (KLayout's deck and
  Magic's full rules) passed.

## The quantizer's thresholds moved with V2's common mode (design review Q1)
- Seen: a staircase of V2 at tt, the 15 slices on the real ladder (design review, second
  table): at a V2 common mode of 0.910 V the 36 mV threshold moved about -6 mV and the
  0.20-0.40 V ones -15 to -18 mV; at ff_hot, +0.4 FS, the loop used 14 of its 16 codes.
- Cause: the static four-input preamp (V2P with TAP(14-i) on one side, V2N with TAP(i) on
  the other, one tail) decides exactly only while V2's common mode equals the taps' (VCM);
  OTA2's switched-capacitor CMFB holds V2's common mode 10 to 43 mV from VCM, and the
  pair's nonlinear law turns that difference into a threshold shift that grows with the
  threshold.
- Fix: each slice samples its two taps on its own capacitors in PHI2 and takes V2 in PHI1D
  (ip/preamp.sp), so that a two-input pair sees alpha ((V2P - V2N) - (TAP(i) - TAP(14-i)))
  and only a common mode that it rejects.  Figures: the quant bench (benches/quant.sp).

## The comparators fired while V2 still moved (design review Q5)
- Seen: CLKC rose 2-3 ns into PHI1, when OTA2's CMFB level capacitors join its outputs:
  with V2 held at 0.400 V, V2 moved -53 mV at +2 ns (design review, second table).  The
  switched-capacitor slice inputs add a second step at PHI1D.
- Cause: CLKC was PHI1D delayed by three delay cells.
- Fix: CLKC is PHI1D AND an RC-delayed PHI1D (525 kOhm of high_po into 0.46 pF, emptied in
  PHI2, read by a long-channel inverter): 145 ns after PHI1D at tt (comparator bench, tt,
  clkc_delay_ns), and still 242 ns of margin to PHI2D (comparator_resolve).

## The integrating capacitors were single plates (design review Q4)
- Seen: Ci2 is one 15.8 um plate against DAC2's and Cs2's 1.2 um cells: C_tot2 / Ci2 = 1.13
  at cap high and 0.87 at cap low; Ci1 the same way, +/-5 % (int1_step).
- Cause: the MIM's edge term (dw) weighs a small cell more than a large plate.
- Fix: Ci1 is 278 and Ci2 139 of their DAC's unit cells (m copies with mult, ip/int1.sp,
  ip/int2.sp).  int2_step (new) prints both of INT2's coefficients: coef_dac 0.9987,
  coef_v1 1.0025 at tt (signoff sim, 2026-12-23, schematic).

## A second clock generator stopped the quant bench
- Seen: the first quant bench aborted at 52.7 ns ("Timestep too small") while PHI2 fell.
- Cause: a second clkgen on an ideal supply, driving only the bench's OTA2s: an internal
  node of one of its delay cells sat above the supply and the step collapsed there.
- Fix: one clkgen drives the slices and the bench's OTA2s (their switch load stands in for
  the integrators'); the run also starts from a supply ramp, so its operating point is the
  all-zero one (it had needed source stepping, two minutes).

## The quant bench set half of each threshold
- Seen: the first complete quant run found no bracket for slices 0-5 and 9-14: V2 started
  at half its table threshold.
- Cause: the bench's thresholds were written as k (2 f_j - 1) FS, but the ladder's tap
  fractions f_j already carry k (TAP(i) = VCM + k t FS / 2).
- Fix: (2 f_j - 1) FS.

## OTA1's in-band noise was four times its budget (design review Q3)
- Seen: a .noise of OTA1 open loop at its PHI2 operating point (the set-up now in
  benches/ota1.sp), 20 Hz-20 kHz, input-referred: 30.5 / 27.2 / 33.7 uVrms at tt / ss_cold /
  ff_hot against the architecture's 7 uVrms; per device of one side at tt: NMOS sink 8/1
  15.9, input pair 30/1 13.7, PMOS source 64/1 4.7 uVrms, nearly all flicker.
- Cause: short current sources and a small standard-threshold pair. In the kit's models a
  current source's flicker current at a given current and overdrive falls as 1/L^2, and the
  low-threshold NMOS has far less flicker per gate area than the standard one.
- Fix (ip/ota1.sp): low-threshold pair 120/1, PMOS sources 140/2, NMOS sinks 48/8, the
  current held within the 85 uA budget (78.1 uA at tt). noise_uvrms 4.47 / 3.86 / 5.28
  (`signoff sim signoff/adamod.toml ota1 --corner ...`, 2026-12-23, schematic); row
  ota1_noise (max 7 uVrms) added.

## Long sinks moved OTA1's output common mode out of its window
- Seen: a scratch .noise deck of a first long-device OTA1 (sinks 28/4, sources 180/3, CMFB
  level VBN) at tt: 62 uA instead of about 80, output CM 0.79 V, 0.75 V at ss_cold.
- Cause: the CMFB sets CMI where the sinks carry what the sources leave, and takes VBN as
  the nominal level; long sinks and sources are not units of the bias's 1/1 and 8/2
  devices, and a long PMOS at VBP carries far less than its W/L says.
- Fix: the PMOS sources take the bias diode's L (2) and are sized by their current; a
  replica inside OTA1 (a 1/28 PMOS source into a diode of the sinks' geometry) gives the
  CMFB level VCL, so the sinks carry their share at CMI = VCL: output CM 0.901 / 0.879 /
  0.923 V.

## The long sinks slowed the CMFB out of a start at the rail
- Seen: int1_step bench at tt with the 48/8 sinks and the former CMFB caps (0.2 pF sense,
  0.1 pF level): V1's common mode 1.32 V before the first measured transfer, level error
  0.029 % FS (0.011 before).
- Cause: the sinks' 4.3 pF of gate on CMI against 0.1 pF level caps: with the outputs at
  the rail after the supply ramp, each PHI1 raised CMI by 0.1 V or less.
- Fix: sense and level caps of 0.5 pF: V1's CM 0.90 V there, level error 0.0042 % FS
  (`signoff sim signoff/adamod.toml int1_step --corner tt`, 2026-12-23, schematic).

## The OTA benches judged gain and bandwidth without their sign (design review Q6)
- Seen: with the planted crossed drains (tests/faults/ota1_crossed_drains.patch) the ota1
  bench printed 62.6-70.1 dB of gain and 21 MHz of unity-gain frequency; only ota1_pm
  caught it.
- Cause: the figures were read on the magnitude of the open-loop transfer.
- Fix: both OTA benches read the real part of the transfer at 10 Hz first and read the gain
  and unity-gain frequency only when it is positive; the patched copy prints neither at
  tt, ss_cold and ff_hot (ota1_gain and ota1_ugb not measured, ota1_pm missed), and a
  second fault entry expects ota1_gain to fail.

## The bias start-up pull-up lay in a model bin with a negative Pclm
- Seen: a .op of the ota1 bench's netlist at ss with ngspice's model check on (signoff's
  .spiceinit turns it off): "Fatal: Pclm = -0.00102272 is not positive" for XMS4
  (pfet_01v8 0.42/20, bin W 0.42-0.55 um, L 8-20.2 um), and the run stopped there.
- Cause: that bin's Pclm has large length and width terms that nearly cancel at 0.42/20
  and go negative with the ss corner's dimension offsets.
- Fix: three 0.7/20 in series (bin W 0.55-1 um, constant Pclm 0.0017), the same 0.27 uA
  of pull-up at tt; the model check passes at all three corners, and startup_bias reads
  1.64 / 1.50 / 1.19 us at tt / ss_cold / ff_hot (`signoff sim signoff/adamod.toml startup
  --corner ...`, 2026-12-23, schematic).

## The ota1 bench's .noise gave no data
- Seen: "no data saved for Noise analysis", then no per-device vectors.
- Cause: the deck's `save` list holds only the transient's nodes, and ngspice keeps each
  device's share only when the noise command is given a points-per-summary argument.
- Fix: `save all` before the noise section and `noise ... dec 20 20 20k 1`; the integrated
  plot is read as the current plot after the analysis (its name depends on what ran before).

## The first DAC array's bottom plates coupled to the other side's top plates
- Seen: the first drawing of layout/dac1_array.tcl, extracted (`signoff sim
  signoff/dac1_array.toml dac1 --corner tt`, 2026-12-23, extracted array, no mismatch):
  nonprop_max_ff = 0.350 fF against the 0.2 fF per element of the architecture (Blocks and
  ports, DAC1 array; design review R3), xcouple_max_ff = 4.68 fF; level_err_pct = 0.0083.
- Cause: each unit's bottom plate is brought up to an m4 strip on its right (the kit
  generator's contact), 1.6 um from the top-plate strap of the next column, which belongs to
  the other side: about 0.17 fF per unit of cross-side coupling, which subtracts from the
  element's differential weight.  Units in the columns at the array's edge have a dummy
  column beside them and lacked that coupling on one side, so the elements with more edge
  units (BN11, BP0) stood 0.31-0.35 fF off their share n_i / N.
- Fix: an m4 VSS shield in every gap between columns, tied to the dummies at both ends.
  The same run then gave nonprop_max_ff = 0.065 fF, xcouple_max_ff = 0.109 fF,
  level_err_pct = 0.0026.

## The array's vias and strap ends broke the kit's rules
- Seen: `signoff run signoff/dac1_array.toml --only drc,lvs,pex` on the first drawing (2026-12-23):
  KLayout via.5a (172) and via2.5 (278), m4.5ab (40); Magic met4.5b (200), via2.4a (1112),
  via.5a (688).  LVS matched.
- Cause: 0.26 um m1 tracks and 0.28 um m2 jogs left 0.055-0.065 um around the via cuts on
  every side, where one of two adjacent sides needs 0.085 um; each top-plate strap stopped
  0.3 um short of the next pad, and a pad over 3 um wide needs 0.4 um.
- Fix: 0.32 um tracks (pitch 0.46 um), 0.38 um jogs that run 0.1 um past the via2, straps
  that stop 0.4 um short.  DRC then had no error in either deck.


## int1_step did not finish on the extracted first-DAC array
- Seen: `signoff sim signoff/adamod.toml int1_step --corner tt` (2026-12-23), the first DAC
  array extracted from its layout: ngspice had not finished after 30 minutes (about one
  minute a run on the schematic array).
- Cause: KLU.  Copies of that run cut to 2 cycles (one ngspice thread) took 12 s with the
  array's MIMs alone or with its couplings to VSS, 12 s with its own-side bottom-to-top
  couplings, and over 5 minutes with only its cross-side couplings (each side's bottom
  plates to the other side's top plate, 0.006 to 0.08 fF), also when those were made 100
  times larger; the same cut copy without KLU took 13 s.
- Fix: the int1_step deck uses ngspice's default sparse solver: 100 s at tt on the
  extracted array, level_err_pct 0.0109 % FS.  The loop deck keeps KLU: a copy of its tt,
  +0.4 FS run cut to 10 us ran in 121 s with KLU on the extracted array (132 s on the
  schematic array) and was slower without KLU.

## The loop's comparators decided at random inside one time step (design review Q2)
- Seen: the whole loop at tt, +0.4 FS, after the quantizer's switched-capacitor inputs and
  the later CLKC: mean output 0.946 FS (err_pct 54.6), V2 pinned near 1.75 V, thermometer
  codes such as 111000110100110 for V2 = -0.065 V (loop deck at xtrtol = 7, 2026-12-23).
  Short copies of the deck (4 and 14 cycles) showed wrong bits in 3 of 4 cycles at
  reltol 1e-3 with trapezoidal or gear integration, and at reltol 3e-4.
- Cause: CLKC now rises some 145 ns into PHI1, far from every source breakpoint, where the
  solver's steps had grown to several ns; each StrongARM latch regenerated inside one step
  and came out in whatever direction the Newton iteration fell (in one such step, slices 5
  and 12 both resolved OP low, against inputs of opposite sign).
- Fix: the loop deck gives the solver a time point every nanosecond from 100 to 210 ns
  after each CLK rise, the window where CLKC rises at every corner (a bench-only PWL source
  into its own resistor), and keeps xtrtol = 7.  In a 14-cycle copy at tt every decision
  matched V2 against the table, at 1.65 times the run time of the deck without the points;
  xtrtol = 1 and reltol = 1e-4 gave the same decisions at 2.7 times, and points every 2 or
  5 ns still left single bits 4 to 7 mV on the wrong side.  The in-loop check judges every
  decision of the sign-off runs.  The quant benches, which have no XSPICE instance, run at
  reltol 1e-4 (a search at 1e-3 ended 16 mV from every threshold).
- Cost, and a later fix of it: ngspice cuts its step to a tenth of the distance to the next
  breakpoint after each one, so the 1 ns grid cost about 4.5 time points a nanosecond over
  the whole window, 76 % of a run's points.  The loop bench now measures CLKC's delay in a
  4-cycle probe run of the same deck and keeps the 1 ns points only from 8 ns before to
  22 ns after it: 30-cycle copies took 2.2 times fewer points at each corner, with the same
  decisions where V2 was not within a fraction of a mV of a threshold (benches/loop.sp).

## The decoder's flow stopped in synthesis
- Seen: flow/run.sh (the stock OpenROAD flow, sky130hd) stopped in its first Yosys step
  with "rtl/adamod_dec.sv:29: ERROR: syntax error, unexpected TOK_ID".
- Cause: the flow reads its sources with Yosys's Verilog-2005 front end by default, which
  does not take the decoder's SystemVerilog (`for (int i = 0; ...)` in the ones count).
- Fix: SYNTH_HDL_FRONTEND = slang in flow/config.mk (the slang front end is built into this
  Yosys); the RTL is unchanged.

## The first reset test did not see a register without reset
- Seen: with the decoder's y register stripped of its reset (a copy made by hand to test the
  reset test), the reset test still printed unknown_outputs = 0.
- Cause: the test ran the clock for two cycles with rst_n and the code unknown before
  pulling rst_n low.  In RTL simulation an unknown code reaches the look-up table's case
  statement, which matches no entry and gives its default, 0: y became a known 0 before the
  reset, and the missing reset never showed.
- Fix: the test pulls rst_n low while the clock is still unknown, before its first edge, and
  then runs the clock with the code unknown.  The copy without y's reset then printed
  unknown_outputs = 297; the decoder as it is prints 0.

## The model bench's quantizer deck lost the ladder's tap fractions
- Seen: the first model bench run stopped in its quantizer bisection with "Undefined
  parameter [ladder_f0]" (the bench deck's threshold parameters lt0..lt14 are built from
  them).
- Cause: model/blocks.py composed the deck by leaving out the whole file of every leaf cell
  that signoff's netlist holds; ip/ladder.sp also defines the tap fractions as .params
  outside its subcircuit, and signoff's own deck runs keep those lines.
- Fix: a leaf cell's file is inlined without its subcircuits only, its other lines kept, and
  a leaf file with no such subcircuit is an error (tests/test_blocks.py).

## The OTA benches read their gain at a railed output under mismatch
- Seen: in the model bench's ten mismatch samples at tt (`signoff sim signoff/adamod.toml
  model --corner tt`, 2026-12-23, schematic OTA1), the ota1 deck's gain_db ran from 38.5 to
  73.4 dB (sigma 11 dB) and OTA2's from 29.1 to 62.9 dB, against 75.4 and 65.1 dB nominal;
  `signoff sim signoff/adamod.toml ota1 --corner tt --samples 30` gave 37.6 to 73.4 dB.
  The model took each sample's gain as its leak (g1 down to 0.994, g2 to 0.937) and every
  model row was still met there (qnoise_gain 3.34 dB at least, sndr 75.8 dB, dr 88.3 dB).
- Cause: the bench's, not the circuit's.  Both input pins sat at one DC level (the summing
  nodes' 1 GOhm paths to one source in the closed-loop runs, VOL in the open-loop ones),
  so a sample's input offset of some mV, times the open-loop gain, put the output on a rail:
  sample 6's composed deck, run by hand with signoff's start-up file, printed V1P - V1N =
  1.29 V at the operating point, and every AC and noise figure was read there.  In the
  modulator the loop holds V1 and V2 near VCM.
- Fix: a bench-only DC servo in benches/ota1.sp and benches/ota2.sp sets the input pins'
  differential DC level to -(VOUTP - VOUTN) through a noiseless 1 GOhm into 1 F, so that it
  acts at the operating point only.  `signoff sim signoff/adamod.toml ota1` and `... ota2`,
  `--corner tt --samples 30` (2026-12-23), then gave: OTA1
  gain_db 71.4 to 78.9 dB, ugb_mhz 18.3 to 32.4, pm_deg 80.0 to 84.3, noise_uvrms 3.92 to
  5.09, out_diff_mv (V1's differential at the PHI2 operating point) within +/-1.8 mV; OTA2
  gain_db 59.1 to 71.3 dB, ugb_mhz 38.8 to 66.3, out_diff_mv within +/-7.7 mV.  The nominal
  figures did not move (tt: OTA1 75.44 dB, 24.82 MHz; OTA2 65.07 dB).

## A composed loop deck run by hand stopped in BSIM4's parameter check
- Seen: the loop deck composed by benches/loop.py, run by hand at ss_cold (outside signoff),
  stopped at once with "Fatal: Pclm = -0.187 is not positive" for a pfet_01v8_hvt of a delay
  cell in clkgen; a copy of the sign-off run's own ss_cold deck, run the same way, stopped
  the same way.
- Cause: signoff starts ngspice with a start-up file of its own (SPICE_USERINIT_DIR, set for
  decks and command benches alike) that holds `set ng_nomodcheck` and `set ngbehavior=hsa`;
  run by hand, ngspice checked the kit's binned model at 0 C and stopped.
- Fix: none in the design; benches run by hand outside signoff get the same start-up file
  (its lines are in signoff's run folders, build/signoff/NAME/spice).

## The quant bench's search lost slice 7 with 7 decisions
- Seen: in the sign-off run of `bash .ci/run` on a clean clone of b36241a (2026-12-23), the
  OTA2-driven quant bench at ff_hot with dcm = -0.1 printed "slice 7: no bracket: every
  decision is 1", so quant_thr_err had no figure there; the other eight searches, quant_mc's
  30 samples and the model bench's 33 runs (source-driven V2, 7 decisions) all bracketed.
- Cause: slice 7's table threshold is 0 V, where the search starts, so its first decision is
  a tie: it came out 1 and V2 still moved up 16 mV, and the later moves (8, 4, 2, 1 and
  0.5 mV down) never took V2 back below the threshold (about 0 V) within 7 decisions.  With
  12 decisions the same run had closed the bracket at 0.02 mV (sign-off run of 3a25fdc).
- Fix: the quant bench keeps 12 decisions (benches/quant.sp); quant_mc and the model keep 7,
  where no run lost a slice.  That fix was not enough: see the next entry.

## The model's source-driven search lost slice 7 at two crossings
- Seen: the crossings run of b36241a (2026-12-23; its table was replaced by the run of the
  fix, docs/crossings.md): the loop bench's model part (benches/quant_mc.sp, 7 decisions) printed "slice 7: no bracket" at tt_1v89_70c
  (every decision 1) and ss_1v89_70c (every decision 0), so those two corners had no figure.
- Cause, read from the ss_1v89_70c run's quant.txt: V2 started exactly on slice 7's threshold
  (0 V, the symmetric slice's own); the latch stayed metastable through CLKC's high half, T
  read 0.01 V 2 ns before CLKC fell (decision 0), then rose to the supply in PHI2, so the
  search, which follows T through its window, moved V2 16 mV down; every later decision
  was 0 and no decision of the other side was left to close the bracket.  The same first
  decision at the ff_hot quant run above was the same tie.  The move from 12 decisions to
  7 only shortened how far the later moves could win back.
- Fix: the search starts soff = 0.1 mV above each table threshold (benches/quant_common.inc),
  10 times the 10 uV that the comparator bench resolves in time, in both benches and in both
  modes.  The two runs' own composed quant_mc decks, run by hand with signoff's start-up
  file and only that change (2026-12-23), bracketed every slice: thr7_err_mv -0.142 at both,
  thr_err_max_mv 0.339 at both.

## qnoise_gain missed in two mismatch samples
- Seen: the sign-off run of `bash .ci/run` on a clean clone of 2526cfb (2026-12-23): the model
  bench's qnoise_gain_db was 2.14 dB at ff_hot sample 7 and 2.29 dB at tt sample 7, both at
  -20 dBFS, bin 263, against the specification's 3 dB; the other 31 runs were met.
- Cause: not settled.  The figure is the least of 42 deterministic records, and its dips are
  tonal: with the model alone, the same sample gave 3.81 dB with the nominal DAC weights and
  4.03 dB with the nominal thresholds, and 2.66 dB from its parameters rounded to 6
  digits.  The earlier run's OTA benches read a railed gain under mismatch (above); the
  leaks that it gave the model moved these records, so its least (3.02 dB) was not a margin.
- Fix: none yet.  The row stays on the pending list with its figure; the attempts are in
  docs/attempts/qnoise_gain.md.

## int2_step's swing error picked the wrong side
- Seen: the first runs of int2_step's swing cycles (`signoff sim signoff/adamod.toml int2_step
  --corner tt,ss_cold,ff_hot`, 2026-12-24) printed swing_err_pct -0.0199 at tt where
  swing_neg_err_pct, -0.0206, was the larger in size, and left a file named
  "abs(swing_neg_err_pct)" in each run folder.
- Cause: in ngspice's control language `>` in a `let` line is an output redirection, not a
  comparison: the line wrote its result to that file and the pick fell to one side.
- Fix: the comparison is written `gt` (benches/int2_step.sp); the rerun at tt printed
  -0.0206.  No other deck of the project compares with `<` or `>` in a `let` line (grep of
  benches/, 2026-12-24).
## INT1's coefficient 6.3 % high on the extracted first-DAC array
- Seen: with the first DAC's array extracted and Ci1 a schematic (ip/int1.sp: 278 cells
  with m), int1_step read gain_err_pct 6.597 at tt (2026-12-23) and the model's INT1
  coefficient factor c1 1.0627 at tt (1.053 to 1.074 over the crossings); no row saw it,
  since int1_step's row normalises the gain away.
- Cause: the extraction adds about 1.82 fF a unit between each element's bottom-plate stub
  and its top plate (the dac1 bench: 30.70 fF a unit at tt against 28.88 fF of MIM), so
  C_tot1 stood 6.3 % over half of a Ci1 that had no wiring at all.
- Fix: Ci1 drawn in the same array (layout/dac1_array.tcl, design review S3): 278 units a
  side of the same cell with the same stub, in columns of their own (one top-plate strap a
  column) interleaved with the element columns in a plan symmetric about the centre, its
  top plate on the summing node.  The dac1 bench reads Ci1 by AC: ctot_ci1_ratio 0.49999
  at tt, ss_cold and ff_hot; int1_step's coefficient 0.49989 / 0.49995 / 0.49981, and a
  row, int1_coef, holds it within 0.5 % (`signoff sim signoff/adamod.toml int1_step
  --corner tt,ss_cold,ff_hot -j 2`, 2026-12-24, commit 8906ba7, extracted array).

## A narrower comparator window let the decisions come out of the solver again
- Seen: the loop bench at tt, +0.4 FS (`signoff sim signoff/adamod.toml loop --corner tt
  --at vin=0.4 --samples 0`, 2026-12-24, commit e1795a2) with the forced 1 ns points cut from
  8 ns before / 22 ns after the probe's CLKC rise to 4 ns before / 10 ns after: err_pct
  1.14 %FS, 127 of 180 decisions on the wrong side (up to 925 mV; slice 0 read 0 at V2 =
  +0.21 V), 14 codes used. In 30-cycle copies the same window had given no wrong decision.
- Cause: the probe (4 cycles) measured CLKC's rise at 150.6 ns after CLK's; in the run's
  later cycles CLKC rose at 146 to 146.6 ns, before the window's first point at 147 ns, so
  the step that held CLKC's edge was 2.2 ns long and the latches regenerated inside it (the
  failure of design review Q2 above).
- Fix: the window is 8 ns before / 22 ns after again (benches/loop.py, the figures of the
  sign-off runs and of the crossings), and after each run the bench checks every judged
  cycle's CLKC rise against the window (at least 1 ns after its first point, 3 ns before its
  last) and fails the run otherwise (window_check; clkc_rise_early_ns and clkc_rise_late_ns
  are printed). The other changes of docs/loop_speed.md stay.

## The loop's stray cycle: the code inverted at CLK's rise (design review S6)
- Seen: in the sign-off run of 272d60e at tt, +0.4 FS, V2 stepped +247 mV between the
  decisions of cycles 172 and 173 where the loop's equations give about -0.04 V; the loop
  answered with code 15 and then 5. No row saw it. The same deck rerun with V1, V2, both
  integrators' summing nodes and top plates, three of the first DAC's bottom-plate pairs,
  the phases and T saved (`signoff sim signoff/adamod.toml loop --corner tt --at vin=0.4
  --samples 0` on a copy of 272d60e with those saves added, 2026-12-24) repeated it to the
  digit: departure +288 mV at cycle 172, and four more of 13 to 190 mV at cycles 96, 134,
  152 and 170 (every other step within 0.7 mV of the equations; median 0.2 mV).
- Cause: the solver, not the circuit. At the first time point after CLK's rise in cycle
  173 (0.29 ns after it, following a step of 18.4 ns that ended on CLK's breakpoint), all
  15 SR latches flipped: T went from 111111111111100 to 000000000000011 while every
  comparator was in reset (CLKC low) and PHI2 and PHI2D were still high. The DAC switch
  drivers followed the inverted code for the last nanosecond of PHI2, which kicked V1 by
  -0.21 V and V2 by -0.23 V and left the wrong charge on both integrators; the decision of
  cycle 173 was right for the V2 it saw. T changed across CLK's rise in exactly the cycles
  with a departure (3, 97, 135, 153, 171, 173), each after a step of 17.9 to 18.5 ns ending
  on the breakpoint: a long step into a fast edge, where Newton found the bistable latches'
  other solution.
- Solver or circuit: the same composed deck of 272d60e run at reltol 1e-4 (its default is
  1e-3) for 120 cycles (`ngspice -b run.sp` by hand, one thread, 70.8 CPU-minutes,
  2026-12-24): no T change across any CLK edge, every V2 step within 0.4 mV of the
  equations (cycles 21-120), where the deck as run had flips at cycles 3 and 97 in the same
  span. The trajectory is not the same one (any tolerance change moves a deterministic loop
  onto another path), but the flips are gone with the tighter solver and stay gone with the
  forced points below, and no circuit node moves before them: the latches' state is the
  solver's choice at that point.
- Fix (benches/loop.py): the forced time points now include two 3 ns and 1 ns ahead of each
  CLK edge, so that no step longer than 1 ns ends on one. The loop bench prints
  t_hold_breaks (measure.inloop: cycles in which T changed between its decision and the next
  CLKC rise) and v2_step_err_mv (measure.loopstep: the largest departure of a cycle's V2 step
  from the equations with the loop's own V1 and codes), with rows loop_t_hold and
  loop_v2_step at every corner and input.

## The loop bench's probe refused ss_cold
- Seen: in a clean-clone `bash .ci/run` of 3f8cbbb (2026-12-24) the loop bench at ss_cold
  stopped before its run: "probe: CLKC's delay moved from 1.913e-07 to 1.925e-07 s", so
  every loop row at ss_cold had no value. The probe demanded that CLKC's delay in its cycles
  3 and 4 agree within 1 ns.
- Cause: the bias and the clock generator are still settling in the probe's 4 cycles; at
  ss_cold CLKC's delay moved by 1.2 ns between them (at tt the run's cycles then rise 0.6 to
  2.6 ns earlier than the probe's last).
- Fix (benches/loop.py): the probe keeps the earlier of its two delays and refuses only a
  spread of more than 3 ns; the forced window is 8 ns ahead of that delay, and every judged
  cycle's CLKC rise is checked against the window after the run (window_check), which is the
  check that the decisions need.

## The crossings report judged the staircase row by the search
- Seen: the first report of the quantizer's crossings (crossings/run.py --report on the jobs
  of commit 361ad3e, 2026-12-24) marked all 12 crossings FAILED, with quant_staircase "no
  value", although every quant_thr_err figure there was met.
- Cause: the report took every row whose figure the quant bench prints; the crossings run
  the search alone (mode = 0), and the staircase row is at mode = 1, so no job could give it
  a value. The same rule put the loop's rows at -0.7 and +0.004 FS beside the +0.4 FS run.
- Fix (crossings/run.py): a row is judged only by a job whose --at points are among its own
  (job_points, runs_at; tests/test_crossings.py), and the report lists only signoff's lines
  about the table's rows.

## int2_coef_v1 at 0.5024 % at one crossing
- Seen: int2_step at the crossing ff, 1.71 V, 70 C (`make crossings` on commit 361ad3e,
  2026-12-24, schematic): coef_v1_err_pct +0.5024 against the row's +/-0.5 %; +0.14 to
  +0.48 % at the other 11 crossings, and met at the sign-off's corners. DAC2's coefficient
  in the same run: -0.2466 %.
- Cause: the figure was the V2 change over cycles 10-13 (codes 8, 7, 8, 7 with V1 = -0.1 V)
  over 4 x (-0.1 V), and those transfers start at V2 = +0.54 down to +0.20 V. INT2 leaks
  (OTA2's finite gain; 0.24 % of V2 a transfer at the peaks there), and the leak pulls V2
  towards 0, the way V1 moved it: about 2 mV of the 2.0 mV excess over 0.4 V was the leak,
  read off every V2 step of the run (docs/attempts/int2_coef_v1.md). The leak is a term of
  its own in the loop's equations (the model's g2); DAC2's coefficient was already taken
  from steps about V2 = 0, where it cancels. (The first reading, that half of it was a
  per-pair offset, took the V1 = 0 pair of cycles 14-15 at V2 = +0.13 V, where the leak is
  in it too.)
- Fix (benches/int2_step.sp, commit 9b06035): Cs2's coefficient is taken as DAC2's is, from
  V1 = +0.1 V steps about V2 = 0 (cycles 31-34), with the V1 = 0 pair of cycles 4-5 taken
  out; the old figure is printed as coef_v1_hi_err_pct for information, with the leak at the
  peaks. The limit and the circuit are unchanged. Now -0.19 % at that crossing, -0.08 to
  -0.23 % at all 12 and -0.09 to -0.19 % at the sign-off's corners, within 0.06 % of DAC2's
  coefficient everywhere.

## qnoise_gain missed for a tone near 10 kHz
- Seen: with a third tone in qnoise_gain's grid, bin 503 (9.82 kHz), `signoff sim
  signoff/adamod.toml model --samples 10 -j 8` on the design of f256218 read 1.527 dB at
  ff_hot sample 7 and 2.584 dB at tt sample 7, both at -20 dBFS on that tone, against 3 dB.
  The grid's first two tones (bins 61 and 263) gave the same figures as before.
- Cause: the comparators' offsets are not odd-symmetric about mid-code (ff_hot sample 7:
  -2.13 to +3.33 mV at V2 over the 15 slices, against the 36 mV central threshold step of
  the atanh levels). Their even part gives the quantization error a second harmonic of the
  signal, which enters at the quantizer and is shaped by the NTF: about 41 dB of
  suppression at 19.6 kHz against 52 dB at 10.3 kHz and 77 dB at 2.4 kHz. The two tones of
  the old grid put their second harmonics low in the band, where the NTF hid it. The uniform
  levels' 67 mV step makes the same offsets count for less.
- Fix: offset storage in the slices (ip/preamp.sp). In PHI2 each input device of the preamp
  is closed on its own drain, so the sampling capacitors store the pair's offset and its
  loads', and the loads are twice as long (gain near 10), so the latch's offset counts a
  tenth. Storage alone left ff_hot, where the preamp's gain is least, at 2.82 dB
  (docs/attempts/qnoise_gain.md). With both, the model bench met the row in all 33 runs,
  least 3.297 dB at ss_cold sample 6 (-50 dBFS, bin 263), and ff_hot sample 7 read 3.62 dB.
