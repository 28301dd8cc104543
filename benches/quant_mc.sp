ADAMOD quant_mc: every threshold of the quantizer by bisection under mismatch, V2 from a source
* The same search as benches/quant.sp (the shared body is benches/quant_common.inc: the 15
* slices of the quantizer on the real ladder with the bias block and clkgen, each slice with
* its own V2, nsrch = 7 decisions a slice), for the mismatch samples at tt, where what moves a
* threshold is the sample's own offsets (the slice's pair, latch and capacitors, and the
* ladder's units), not OTA2's dynamics, which benches/quant.sp judges at every corner.
* Here each V2 comes from a bench source through OTA2's estimated output impedance (2 kOhm
* with 0.5 pF of OTA2's output and Ci2, the estimate of the comparator bench), at a common
* mode of v2cm_mc = 0.903 V (OTA2's at tt: quant bench, tt, v2_cm_v), and moves in PHI2 as
* OTA2 would move it.  The other 14 slices' switched load, which quant.sp puts on each V2
* for OTA2's settling, is left out here: the source does not settle through it (without it
* a run took 4.3 min against 6.7, tt, one core; the thresholds moved by at most 0.03 mV).
* This is the search that the model's thresholds come from, one sample a run; the model
* bench (benches/model.py) runs it at its corner and sample, and the row quant_thr_mismatch
* reads its thr_err_max_mv there (one bisection a corner and sample in the sign-off).
* Figures: as benches/quant.sp, mode 0: thr_err_max_mv, thr0_err_mv .. thr14_err_mv,
* v2_cm_v, v2_unsettled_mv.
* Tolerance: reltol = 1e-4 (benches/quant_common.inc), as quant.sp.
* Runs: `signoff sim signoff/adamod.toml quant_mc --corner tt --samples 0` (2026-12-23,
* nominal, with the 14-slice load then still on V2, three settling cycles): thr_err_max_mv
* 0.294, v2_cm_v 0.903; samples 1 and 2 at tt with three settling cycles (2026-12-24):
* thr_err_max_mv 4.814 and 7.109 mV, with one: 4.814 and 7.110 mV.  The 30 samples' figure
* is in the README's table (the sign-off run).
.include ../ip/tgate.sp
.include ../ip/ladder.sp
.param nsrch=7
* One cycle before the first decision, not quant.sp's three: no OTA2 here settles, V2 comes
* from a source, and the bias has settled by the clock's start (start-up row: 1.2-1.6 us
* against tc0 = 2 us).  Compared with three (`signoff sim signoff/adamod.toml quant_mc
* --corner tt --samples 2 -j 2`, 2026-12-24, quant_mc then still a bench of the
* configuration): the 30 thresholds of samples 1 and 2 moved by at most 0.033 mV, but for
* one slice (sample 2, slice 7) that crossed its last bracket, 0.47 mV (the search's
* resolution is its 0.5 mV bracket); two cycles gave the same (0.017 mV; one bracket,
* 0.52 mV, at sample 2 slice 0).  CPU time of the two runs with the post script: 402.6 s
* with three, 304.2 s with one, so a bisection costs 2.5 core-minutes in place of 3.4.
.param nset=1
.include quant_common.inc
.param v2cm_mc=0.903
* ---- One slice with its own V2 from a source (bench-only fixture around the IP's cells) ---
.subckt qfix REFP REFN T PHI1D PHI1DB PHI2 PHI2D PHI2DB CLKC BP1 BP1B BP2 BP2B
+ VCM VCMO WIN ON STAIR VBN VBP VBNC VBPC VDDA VDDD VDDO VDDX VSS thr=0
* V2 = thr + soff + s + stair (differential) once ON, about v2cm_mc + dcm, through 2 kOhm
* a side.
BVP V2PS 0 V = {v2cm_mc} + {dcm} + (({thr} + {soff}) * v(ON) + v(S) + v(STAIR)) / 2
BVN V2NS 0 V = {v2cm_mc} + {dcm} - (({thr} + {soff}) * v(ON) + v(S) + v(STAIR)) / 2
RVP V2PS V2P 2k
RVN V2NS V2N 2k
CVP V2P VSS 0.5p
CVN V2N VSS 0.5p
* The search: s falls after T = 1 and rises after T = 0, by dsrch / 2^n in window n.
BS S 0 I = {gsrch} * pow(0.5, floor((time - {tsrch0}) / {tper}))
+ * (2 * v(T) / {vdd} - 1) * v(WIN) * (time < {tsend})
CS S 0 {csrch}
RS S 0 1T
* V2's wiring (estimate, as in int2 and quant): 50 fF + 30 fF per side.
CWP V2P VSS 80f
CWN V2N VSS 80f
* The slice under test.
XP V2P V2N REFP REFN AP AN PHI1D PHI1DB PHI2 BP2B PHI2D PHI2DB VBN VDDA VDDD VSS preamp
XC AP AN VSS VSS CLKC T TB VDDD VSS comparator
* Load on T: the DAC switch drivers, about 4 sky130_fd_sc_hd gate inputs and wire (estimate).
CT T VSS 15f
.ends qfix

.end
