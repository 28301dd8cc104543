ADAMOD quant: every threshold of the quantizer by bisection, V2 from OTA2 at its real common mode
* The 15 slices of the quantizer (ip/preamp.sp, ip/comparator.sp) on the real ladder
* (ip/ladder.sp), with the bias block and clkgen, wired as ip/quant.sp wires them, except
* that each slice's V2 pair is its own, so that all 15 thresholds are searched at once
* (design review R6, Q1).  Each slice's V2 comes from OTA2 itself (design review Q5),
* closed as in INT2: Ci2 of 139 DAC2 unit cells, and in PHI2 a bench capacitor Cb (139
* units, bottom plate driven by the search) plus Cx (139 units, bottom plate at VCM) on the
* summing node, as DAC2 and Cs2 join it; in PHI1 their top plates sit at VCM.  So V2 moves
* in PHI2 by -(Cb / Ci2) times the move of Cb's bottom plate, as in the modulator, and is
* held in PHI1, when the slice's capacitors step onto it and CLKC fires.  Each V2 also
* carries the other 14 slices' switched load: one more slice input (preamp) with m = 14 and
* both taps at VCM (what the 14 inputs sum to, since the taps are symmetric about VCM).
* V2's common mode is what OTA2's CMFB gives at the corner; dcm moves OTA2's common-mode
* reference (its VCM pin) by dcm volts, to put V2's common mode at the ends of OTA2's window
* (signoff's at = {dcm = ...}); the slices' own VCM and the references stay put.
*
* mode = 0, the search: V2 of slice j starts soff (0.1 mV) above the table's threshold
* k t_(j+1) FS (benches/quant_common.inc), and
* after each of the first nsrch - 1 decisions moves by dsrch / 2^n toward the threshold (down
* after T = 1, up after T = 0), n = 0..nsrch-2, so that nsrch = 7 decisions bracket it
* within dsrch / 32 (0.5 mV, the figure within 0.25 mV; reach +/- 2 dsrch = 32 mV, beyond
* which no bracket forms and the figure fails), as quant_mc.  The search took 12 (a 16 uV
* bracket) while its start sat on slice 7's table threshold (0 V): that first decision was a
* tie that came out against the next moves at ff_hot with dcm = -0.1, and 7 decisions could
* not win back the first 16 mV step (docs/failures.md); the start now sits soff off every
* threshold.  7 against 12 (`signoff sim signoff/adamod.toml quant --corner tt --samples 0
* --at mode=0 --at dcm=0`, 2026-12-24, one thread each): every threshold within 0.16 mV of
* the 12-decision figure, thr_err_max_mv 1.4658 in both (slice 13), 6.6 CPU-minutes
* against 9.8.
* mode = 1, the staircase (design review Q2): every V2 steps from its table threshold
* + soff - 8 mV to + 8 mV in 1 mV steps, one a cycle; a slice whose decisions are not one
* run of 0s then one run of 1s is counted.
* The deck writes V2 (differential, each slice), V2's common mode (slice 7), CLKC and T;
* the post script (measure/thresholds.py) reads V2 at each CLKC rise and T just before CLKC
* falls.  Figures (mode 0):
*   thr_err_max_mv      largest |threshold - k t_j FS| over the 15 slices, mV (differential V2)
*   thr0_err_mv .. thr14_err_mv   each slice's signed error, mV
*   v2_cm_v             V2's common mode at the decisions (slice 7, mean)
*   v2_unsettled_mv     largest |V2 at a decision - V2 just before PHI1 ends|: how far V2
*                       still was from its held value when the comparators fired (Q5)
* mode 1:
*   stair_nonmono       slices whose staircase decisions are not monotonic (of 15)
*   stair_worst_flip_mv largest |level of the first 1 of a monotonic staircase| (mV from table)
* Tolerance: reltol = 1e-4 (see the .options line).
* Last runs: `signoff sim signoff/adamod.toml quant --corner tt,ss_cold,ff_hot -j 4
* --samples 0` (2026-12-23, extracted ladder, other blocks schematic; 8.7 to 14 core-minutes a
* run): thr_err_max_mv at dcm = -0.1 / 0 / +0.1: tt 0.43 / 1.19 / 1.21 (v2_cm_v 0.807 /
* 0.903 / 1.002), ss_cold 1.65 / 1.64 / 1.73 (0.782 / 0.879 / 0.978), ff_hot 0.55 / 0.77 /
* 0.38 (0.836 / 0.931 / 1.028); v2_unsettled_mv at most 0.13; staircase stair_nonmono 0 at
* each corner, stair_worst_flip_mv 1.51 / 1.80 / 1.00.  A copy of quant_mc's search at
* reltol 1e-3 (outside the sign-off) ended 16 mV from every threshold: the decisions there
* are the solver's.
.include ../ip/tgate.sp
.include ../ip/ladder.sp
.param nsrch=7
* Three cycles before the first decision, in which the bias and the bench's OTA2s settle.
.param nset=3
.include quant_common.inc
* ---- One slice with its own V2 (bench-only fixture around the IP's cells) ---------------
.subckt qfix REFP REFN T PHI1D PHI1DB PHI2 PHI2D PHI2DB CLKC BP1 BP1B BP2 BP2B
+ VCM VCMO WIN ON STAIR VBN VBP VBNC VBPC VDDA VDDD VDDO VDDX VSS thr=0
* OTA2 and Ci2 as in the int2 cell; V2P = OUTP closes on INN.
XO SUMP SUMN V2P V2N VCMO BP1 BP1B BP2 BP2B VBN VBP VBNC VBPC CM CM VDDO VSS ota2
XCIP V2P SUMN sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 mult=139 m=139
XCIN V2N SUMP sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 mult=139 m=139
* Cb (driven) and Cx (at VCM) on top plates that join the summing nodes in PHI2, as DAC2
* and Cs2 do, through the int2 cell's 4/8 low-VT top-plate gates.
XCBP TP BBP sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 mult=139 m=139
XCBN TN BBN sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 mult=139 m=139
XCXP TP VCM sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 mult=139 m=139
XCXN TN VCM sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 mult=139 m=139
XTVP TP VCM BP1 BP1B VDDX VSS tgate_lvt wn=4 wp=8
XTVN TN VCM BP1 BP1B VDDX VSS tgate_lvt wn=4 wp=8
XTSP TP SUMN BP2 BP2B VDDX VSS tgate_lvt wn=4 wp=8
XTSN TN SUMP BP2 BP2B VDDX VSS tgate_lvt wn=4 wp=8
* Cb's bottom plates: V2 = thr + soff + s + stair (differential) once ON, through 1 kOhm
* each.
BBP BBPS 0 V = v(VCM) - (({thr} + {soff}) * v(ON) + v(S) + v(STAIR)) / 2
BBN BBNS 0 V = v(VCM) + (({thr} + {soff}) * v(ON) + v(S) + v(STAIR)) / 2
RBP BBPS BBP 1k
RBN BBNS BBN 1k
* The search: s falls after T = 1 and rises after T = 0, by dsrch / 2^n in window n.
BS S 0 I = {gsrch} * pow(0.5, floor((time - {tsrch0}) / {tper}))
+ * (2 * v(T) / {vdd} - 1) * v(WIN) * (time < {tsend})
CS S 0 {csrch}
RS S 0 1T
* Bench-only DC paths (design review R4): 100 GOhm across Ci2 and from CMFB's node to VBN,
* for the operating point; some 50 ms against 0.5 pF, so they do not steer the run.
RDP V2P SUMN 100G
RDN V2N SUMP 100G
RDC CM VBN 100G
* V2's wiring (estimate, as in int2 and quant): 50 fF + 30 fF per side.
CWP V2P VSS 80f
CWN V2N VSS 80f
* The slice under test, and the other 14 slices' switched load on V2.
XP V2P V2N REFP REFN AP AN PHI1D PHI1DB PHI2 BP2B PHI2D PHI2DB VBN VDDA VDDD VSS preamp
XC AP AN VSS VSS CLKC T TB VDDD VSS comparator
XPD V2P V2N VCM VCM DAP DAN PHI1D PHI1DB PHI2 BP2B PHI2D PHI2DB VBN VDDX VDDX VSS preamp m=14
* Load on T: the DAC switch drivers, about 4 sky130_fd_sc_hd gate inputs and wire (estimate).
CT T VSS 15f
.ends qfix

.end
