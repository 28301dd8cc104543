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

## The taps move 1.7 mV at each decision (open)
- Seen: ladder bench, the quantizer on the ladder with V2 stepping: the taps sit 1.7 mV
  off just before each decision at all three corners (row ladder_tap_err, pending).
- Cause: each step of V2 couples through the preamps' tails onto all the taps at once; the
  common shift drains only through the two end segments (about 0.46 us), so it has not died
  out by the next decision.
- Fix: not made yet; the tap decoupling and the preamp's tail are to be chosen together.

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
