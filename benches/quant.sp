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
* mode = 0, the search: V2 of slice j starts at the table's threshold k t_(j+1) FS, and
* after each of the first 11 decisions moves by dsrch / 2^n toward the threshold (down after
* T = 1, up after T = 0), n = 0..10, so that 12 decisions bracket it within dsrch / 1024
* (16 uV; reach +/- 2 dsrch = 32 mV, beyond which no bracket forms and the figure fails).
* mode = 1, the staircase (design review Q2): every V2 steps from its table threshold
* - 8 mV to + 8 mV in 1 mV steps, one a cycle; a slice whose decisions are not one run of 0s
* then one run of 1s is counted.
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
.include ../ip/tgate.sp
.include ../ip/ladder.sp
.param vrefp=1.4 vrefn=0.4 vcm=0.9 fs=1.0 kq=0.5
.param mode=0 dcm=0
.param tper=781.25n tramp=1u tc0=2u
* Search step dsrch, made by a current into a 1 nF hold capacitor in a 100 ns window
* 100 ns into CLK's low half; the first window follows the first decision (cycle 3).
.param dsrch=16m csrch=1n twin=100n
.param tsrch={tc0 + 3.5*tper + 100n}
.param tsend={tc0 + 13.5*tper + 250n}
.param gsrch={(1 - mode)*dsrch*csrch/twin} tsrch0={tsrch - 200n}
* The run starts from a supply ramp (every node at 0 V, so the operating point is trivial),
* the clock from tc0; the bias and the OTA2s settle in cycles 0 to 2.  The search's start:
* V2 set to its table threshold in cycle 2's PHI2.  Staircase: -8 mV at the start, +1 mV
* in each later PHI2.
.param ton={tc0 + 2.5*tper + 100n}
.param nstair={mode*17}
.param ncyc={15 + mode*6}
* Decisions judged: cycles 3 .. 14 (search) or 3 .. 19 (staircase).
.param nfirst=3 ndec={12 + mode*5}
.param tstop={tc0 + (ncyc + 0.6)*tper}
.csparam tper={tper}
.csparam tc0={tc0}
.csparam tstop={tstop}
.csparam mode={mode}
.csparam vdd={vdd}
.csparam nfirst={nfirst}
.csparam ndec={ndec}

* ---- Supplies, references, clock ------------------------------------------------------
* Separate pins: the slices' supplies, the bench's OTA2s, its switches and dummy loads.
* Every supply and reference ramps from 0 V in tramp, each through a real source impedance.
VDDA vdda_s 0 pwl(0 0 {tramp} {vdd})
RDDA vdda_s vdda 0.5
VDDD vddd_s 0 pwl(0 0 {tramp} {vdd})
RDDD vddd_s vddd 0.5
VDDO vddo_s 0 pwl(0 0 {tramp} {vdd})
RDDO vddo_s vddo 0.5
VDDX vddx_s 0 pwl(0 0 {tramp} {vdd})
RDDX vddx_s vddx 0.5
VRP vrefp_s 0 pwl(0 0 {tramp} {vrefp})
RRP vrefp_s vrefp 5
VRN vrefn_s 0 pwl(0 0 {tramp} {vrefn})
RRN vrefn_s vrefn 5
VCMS vcm_s 0 pwl(0 0 {tramp} {vcm})
RCM vcm_s vcm 5
* OTA2's common-mode reference: VCM + dcm, through 5 Ohm.
VCMO vcmo_s 0 pwl(0 0 {tramp} {vcm + dcm})
RCMO vcmo_s vcmo 5
XB vdda 0 vbn vbp vbnc vbpc bias
* Clock: 1.28 MHz, 1 ns edges, through 50 Ohm, into clkgen, which drives the quantizer's
* phases and CLKC, and the bench's 15 OTA2s and their switches, whose load stands in for the
* two integrators' (15 CMFB switch sets and 60 top-plate gates against INT1's and INT2's).
VCLK clk_s 0 pulse(0 {vdd} {tc0} 1n 1n {tper/2-1n} {tper})
RCLK clk_s clk 50
XCK clk phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db clkc vddd 0 clkgen

* ---- The ladder: the quantizer's own (ip/ladder.sp, schematic or extracted) ------------
XL vrefp vrefn tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 0 ladder

* ---- The search's shared waveforms -----------------------------------------------------
* win: 1 in each search window;  on: 0, then 1 from cycle 1's PHI2;  stair: the staircase.
VWIN win 0 pulse(0 1 {tsrch-1n} 2n 2n {twin-2n} {tper})
VON on 0 pwl(0 0 {ton} 0 {ton+20n} 1)
BSTAIR stair 0 V = {mode} * (-8m + 1m * min({nstair}, max(0, floor((time - {ton}) / {tper}))))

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
* Cb's bottom plates: V2 = thr + s + stair (differential) once ON, through 1 kOhm each.
BBP BBPS 0 V = v(VCM) - ({thr} * v(ON) + v(S) + v(STAIR)) / 2
BBN BBNS 0 V = v(VCM) + ({thr} * v(ON) + v(S) + v(STAIR)) / 2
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
XP V2P V2N REFP REFN AP AN PHI1D PHI1DB PHI2 PHI2D PHI2DB VCM VBN VDDA VDDD VSS preamp
XC AP AN VSS VSS CLKC T TB VDDD VSS comparator
XPD V2P V2N VCM VCM DAP DAN PHI1D PHI1DB PHI2 PHI2D PHI2DB VCM VBN VDDX VDDX VSS preamp m=14
* Load on T: the DAC switch drivers, about 4 sky130_fd_sc_hd gate inputs and wire (estimate).
CT T VSS 15f
.ends qfix

* Slice j: REFP = TAP(j), REFN = TAP(14-j), thr = k t_(j+1) FS from the table (ip/ladder.sp).
.param lt0={kq*fs*(2*ladder_f0-1)} lt1={kq*fs*(2*ladder_f1-1)} lt2={kq*fs*(2*ladder_f2-1)}
.param lt3={kq*fs*(2*ladder_f3-1)} lt4={kq*fs*(2*ladder_f4-1)} lt5={kq*fs*(2*ladder_f5-1)}
.param lt6={kq*fs*(2*ladder_f6-1)} lt7={kq*fs*(2*ladder_f7-1)} lt8={kq*fs*(2*ladder_f8-1)}
.param lt9={kq*fs*(2*ladder_f9-1)} lt10={kq*fs*(2*ladder_f10-1)} lt11={kq*fs*(2*ladder_f11-1)}
.param lt12={kq*fs*(2*ladder_f12-1)} lt13={kq*fs*(2*ladder_f13-1)} lt14={kq*fs*(2*ladder_f14-1)}
XS0 tap0 tap14 t0 phi1d phi1db phi2 phi2d phi2db clkc phi1 phi1b phi2 phi2b vcm vcmo win on stair vbn vbp vbnc vbpc vdda vddd vddo vddx 0 qfix thr={lt0}
XS1 tap1 tap13 t1 phi1d phi1db phi2 phi2d phi2db clkc phi1 phi1b phi2 phi2b vcm vcmo win on stair vbn vbp vbnc vbpc vdda vddd vddo vddx 0 qfix thr={lt1}
XS2 tap2 tap12 t2 phi1d phi1db phi2 phi2d phi2db clkc phi1 phi1b phi2 phi2b vcm vcmo win on stair vbn vbp vbnc vbpc vdda vddd vddo vddx 0 qfix thr={lt2}
XS3 tap3 tap11 t3 phi1d phi1db phi2 phi2d phi2db clkc phi1 phi1b phi2 phi2b vcm vcmo win on stair vbn vbp vbnc vbpc vdda vddd vddo vddx 0 qfix thr={lt3}
XS4 tap4 tap10 t4 phi1d phi1db phi2 phi2d phi2db clkc phi1 phi1b phi2 phi2b vcm vcmo win on stair vbn vbp vbnc vbpc vdda vddd vddo vddx 0 qfix thr={lt4}
XS5 tap5 tap9 t5 phi1d phi1db phi2 phi2d phi2db clkc phi1 phi1b phi2 phi2b vcm vcmo win on stair vbn vbp vbnc vbpc vdda vddd vddo vddx 0 qfix thr={lt5}
XS6 tap6 tap8 t6 phi1d phi1db phi2 phi2d phi2db clkc phi1 phi1b phi2 phi2b vcm vcmo win on stair vbn vbp vbnc vbpc vdda vddd vddo vddx 0 qfix thr={lt6}
XS7 tap7 tap7 t7 phi1d phi1db phi2 phi2d phi2db clkc phi1 phi1b phi2 phi2b vcm vcmo win on stair vbn vbp vbnc vbpc vdda vddd vddo vddx 0 qfix thr={lt7}
XS8 tap8 tap6 t8 phi1d phi1db phi2 phi2d phi2db clkc phi1 phi1b phi2 phi2b vcm vcmo win on stair vbn vbp vbnc vbpc vdda vddd vddo vddx 0 qfix thr={lt8}
XS9 tap9 tap5 t9 phi1d phi1db phi2 phi2d phi2db clkc phi1 phi1b phi2 phi2b vcm vcmo win on stair vbn vbp vbnc vbpc vdda vddd vddo vddx 0 qfix thr={lt9}
XS10 tap10 tap4 t10 phi1d phi1db phi2 phi2d phi2db clkc phi1 phi1b phi2 phi2b vcm vcmo win on stair vbn vbp vbnc vbpc vdda vddd vddo vddx 0 qfix thr={lt10}
XS11 tap11 tap3 t11 phi1d phi1db phi2 phi2d phi2db clkc phi1 phi1b phi2 phi2b vcm vcmo win on stair vbn vbp vbnc vbpc vdda vddd vddo vddx 0 qfix thr={lt11}
XS12 tap12 tap2 t12 phi1d phi1db phi2 phi2d phi2db clkc phi1 phi1b phi2 phi2b vcm vcmo win on stair vbn vbp vbnc vbpc vdda vddd vddo vddx 0 qfix thr={lt12}
XS13 tap13 tap1 t13 phi1d phi1db phi2 phi2d phi2db clkc phi1 phi1b phi2 phi2b vcm vcmo win on stair vbn vbp vbnc vbpc vdda vddd vddo vddx 0 qfix thr={lt13}
XS14 tap14 tap0 t14 phi1d phi1db phi2 phi2d phi2db clkc phi1 phi1b phi2 phi2b vcm vcmo win on stair vbn vbp vbnc vbpc vdda vddd vddo vddx 0 qfix thr={lt14}
* The clock tree's estimated wire load (as in quant).
CWCLKC clkc 0 40f

* Tolerance: decisions within a few mV of a threshold are set by the solver at the default
* reltol (1e-3); the staircase (mode 1) is the check of this setting at every corner.
.options klu method=gear reltol=1e-4
.control
save clkc t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
save xs0.v2p xs0.v2n xs1.v2p xs1.v2n xs2.v2p xs2.v2n xs3.v2p xs3.v2n xs4.v2p xs4.v2n
save xs5.v2p xs5.v2n xs6.v2p xs6.v2n xs7.v2p xs7.v2n xs8.v2p xs8.v2n xs9.v2p xs9.v2n
save xs10.v2p xs10.v2n xs11.v2p xs11.v2n xs12.v2p xs12.v2n xs13.v2p xs13.v2n xs14.v2p xs14.v2n
tran 0.5n $&tstop 0 10n
linearize
let v2cm = (v(xs7.v2p) + v(xs7.v2n)) / 2
foreach j 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let v2d$j = v(xs{$j}.v2p) - v(xs{$j}.v2n)
end
* What the post script needs: the run's timing, mode and table thresholds, then the data.
let quant_tper = $&tper
let quant_tc0 = $&tc0
let quant_mode = $&mode
let quant_vdd = $&vdd
let quant_first = $&nfirst
let quant_ndec = $&ndec
print quant_tper quant_tc0 quant_mode quant_vdd quant_first quant_ndec
set wr_singlescale
set wr_vecnames
wrdata quant.txt clkc v2cm v2d0 v2d1 v2d2 v2d3 v2d4 v2d5 v2d6 v2d7 v2d8 v2d9 v2d10 v2d11 v2d12 v2d13 v2d14
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
.endc
.end
