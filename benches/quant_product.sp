ADAMOD quant_product: the quantizer as the product wires it, one V2 for all 15 slices, tested at +/-6 mV of every threshold
* The quantizer cell itself (ip/quant.sp: the ladder, 15 slice inputs and StrongARM latches
* on one V2 pair, its own tap and wire loads), with the bias block and clkgen, V2 from one
* OTA2 closed as in INT2 (as benches/quant.sp closes each slice's: Ci2 of 139 DAC2 unit
* cells; in PHI2 a driven Cb and a Cx at VCM, 139 units each, join the summing node).  So V2
* carries the load of all 15 slice inputs at once, and every comparator decides the same
* V2, as in the modulator; benches/quant.sp gives each slice a V2 of its own so that the 15
* thresholds can be searched at once.
* The test: V2 is put at k t_(j+1) FS + dp, then - dp, for j = 0..14 (30 decisions, cycles
* 3..32; dp = 6 mV, beyond the 5 mV threshold budget), moving in PHI2 as OTA2 moves it.
* Every decision of every slice is judged against the table at the V2 read at CLKC's rise
* (measure/thresholds.py, mode 2, as measure/inloop.py judges the loop's): a slice decides on
* the wrong side when its threshold, in this wiring, is more than the test point's distance
* from the table's.  Figures:
*   product_wrong_side_mv   largest distance from its table threshold of a decision on the
*                           wrong side (0 when none), mV
*   product_wrong_side_count  such decisions (of 30 x 15)
*   product_reach_mv        largest, over the 15 thresholds and both sides, of the nearest
*                           test point's distance: what the test resolves (near dp)
*   v2_cm_v, v2_unsettled_mv  as benches/quant.sp
* Last run: `signoff sim signoff/adamod.toml quant_product --corner tt` (2026-12-24, extracted
*   ladder, other blocks schematic; about 12 core-minutes with the machine shared):
*   product_wrong_side_mv 0 (count 0), product_reach_mv 8.97, v2_cm_v 0.905,
*   v2_unsettled_mv 1.44.  V2 landed +5.3 .. +9.0 mV and -3.1 .. -5.9 mV from the thresholds:
*   OTA2's integrator drifts by up to 2.9 mV over the run under the slices' sampling load.
* Tolerance: reltol = 1e-4 with gear, as the quant benches (design review Q2).
.include ../ip/tgate.sp
.include ../ip/ladder.sp
.include ../ip/quant.sp
.param vrefp=1.4 vrefn=0.4 vcm=0.9 fs=1.0
.param tper=781.25n tramp=1u tc0=2u
.param dp=6m
* The first test point is set in cycle 2's PHI2, 100 ns after CLK's fall; decisions judged:
* cycles 3 .. 32.
.param ts0={tc0 + 2.5*tper + 100n}
.param nfirst=3 ndec=30
.param tstop={tc0 + (nfirst + ndec + 0.6)*tper}
.csparam tper={tper}
.csparam tc0={tc0}
.csparam tstop={tstop}
.csparam vdd={vdd}
.csparam nfirst={nfirst}
.csparam ndec={ndec}

* Supplies and references, each ramped from 0 V through a real source impedance.
VDDA vdda_s 0 pwl(0 0 {tramp} {vdd})
RDDA vdda_s vdda 0.5
VDDD vddd_s 0 pwl(0 0 {tramp} {vdd})
RDDD vddd_s vddd 0.5
VRP vrefp_s 0 pwl(0 0 {tramp} {vrefp})
RRP vrefp_s vrefp 5
VRN vrefn_s 0 pwl(0 0 {tramp} {vrefn})
RRN vrefn_s vrefn 5
VCMS vcm_s 0 pwl(0 0 {tramp} {vcm})
RCM vcm_s vcm 5
XB vdda 0 vbn vbp vbnc vbpc bias
* Clock: 1.28 MHz, 1 ns edges, through 50 Ohm, into clkgen.
VCLK clk_s 0 pulse(0 {vdd} {tc0} 1n 1n {tper/2-1n} {tper})
RCLK clk_s clk 50
XCK clk phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db clkc vddd 0 clkgen
* The two integrators' other phase loads on clkgen (as the quant benches: 60 top-plate gates
* and 30 CMFB switch sets, estimate).
CLP1 phi1 0 0.4p
CLP1B phi1b 0 0.4p
CLP2 phi2 0 0.4p
CLP2B phi2b 0 0.4p

* ---- The quantizer, as in the modulator -------------------------------------------------
XQ v2p v2n vrefp vrefn phi1d phi1db phi2 phi2b phi2d phi2db clkc t0 t1 t2 t3 t4 t5 t6 t7 t8 t9
+ t10 t11 t12 t13 t14 vbn vdda vddd 0 quant
* Load on each T: the DAC switch drivers, about 4 sky130_fd_sc_hd gate inputs and wire (estimate).
CT0 t0 0 15f
CT1 t1 0 15f
CT2 t2 0 15f
CT3 t3 0 15f
CT4 t4 0 15f
CT5 t5 0 15f
CT6 t6 0 15f
CT7 t7 0 15f
CT8 t8 0 15f
CT9 t9 0 15f
CT10 t10 0 15f
CT11 t11 0 15f
CT12 t12 0 15f
CT13 t13 0 15f
CT14 t14 0 15f

* ---- V2 from OTA2, closed as in INT2 (bench fixture around the IP's cells) ---------------
XO sump sumn v2p v2n vcm phi1 phi1b phi2 phi2b vbn vbp vbnc vbpc cm cm vdda 0 ota2
XCIP v2p sumn sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 mult=139 m=139
XCIN v2n sump sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 mult=139 m=139
XCBP tp bbp sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 mult=139 m=139
XCBN tn bbn sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 mult=139 m=139
XCXP tp vcm sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 mult=139 m=139
XCXN tn vcm sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 mult=139 m=139
XTVP tp vcm phi1 phi1b vddd 0 tgate_lvt wn=4 wp=8
XTVN tn vcm phi1 phi1b vddd 0 tgate_lvt wn=4 wp=8
XTSP tp sumn phi2 phi2b vddd 0 tgate_lvt wn=4 wp=8
XTSN tn sump phi2 phi2b vddd 0 tgate_lvt wn=4 wp=8
* Bench-only DC paths (design review R4): 100 GOhm across Ci2 and from the CMFB node to VBN.
RDP v2p sumn 100G
RDN v2n sump 100G
RDC cm vbn 100G
* Cb's bottom plates: V2 follows x (differential), through 1 kOhm each.
BBP bbps 0 V = v(vcm) - v(x) / 2
BBN bbns 0 V = v(vcm) + v(x) / 2
RBP bbps bbp 1k
RBN bbns bbn 1k
* The test points, slice j's table threshold lt_j = k t_(j+1) FS = (2 f_j - 1) FS from the
* ladder's tap fractions (ip/ladder.sp), + dp then - dp; each step 20 ns long in PHI2.
.param lt0={fs*(2*ladder_f0-1)} lt1={fs*(2*ladder_f1-1)} lt2={fs*(2*ladder_f2-1)}
.param lt3={fs*(2*ladder_f3-1)} lt4={fs*(2*ladder_f4-1)} lt5={fs*(2*ladder_f5-1)}
.param lt6={fs*(2*ladder_f6-1)} lt7={fs*(2*ladder_f7-1)} lt8={fs*(2*ladder_f8-1)}
.param lt9={fs*(2*ladder_f9-1)} lt10={fs*(2*ladder_f10-1)} lt11={fs*(2*ladder_f11-1)}
.param lt12={fs*(2*ladder_f12-1)} lt13={fs*(2*ladder_f13-1)} lt14={fs*(2*ladder_f14-1)}
VX x 0 PWL(0 0 {ts0} 0 {ts0+20n} {lt0+dp} {ts0+1*tper} {lt0+dp} {ts0+1*tper+20n} {lt0-dp}
+ {ts0+2*tper} {lt0-dp} {ts0+2*tper+20n} {lt1+dp} {ts0+3*tper} {lt1+dp} {ts0+3*tper+20n} {lt1-dp}
+ {ts0+4*tper} {lt1-dp} {ts0+4*tper+20n} {lt2+dp} {ts0+5*tper} {lt2+dp} {ts0+5*tper+20n} {lt2-dp}
+ {ts0+6*tper} {lt2-dp} {ts0+6*tper+20n} {lt3+dp} {ts0+7*tper} {lt3+dp} {ts0+7*tper+20n} {lt3-dp}
+ {ts0+8*tper} {lt3-dp} {ts0+8*tper+20n} {lt4+dp} {ts0+9*tper} {lt4+dp} {ts0+9*tper+20n} {lt4-dp}
+ {ts0+10*tper} {lt4-dp} {ts0+10*tper+20n} {lt5+dp} {ts0+11*tper} {lt5+dp} {ts0+11*tper+20n}
+ {lt5-dp} {ts0+12*tper} {lt5-dp} {ts0+12*tper+20n} {lt6+dp} {ts0+13*tper} {lt6+dp}
+ {ts0+13*tper+20n} {lt6-dp} {ts0+14*tper} {lt6-dp} {ts0+14*tper+20n} {lt7+dp} {ts0+15*tper}
+ {lt7+dp} {ts0+15*tper+20n} {lt7-dp} {ts0+16*tper} {lt7-dp} {ts0+16*tper+20n} {lt8+dp}
+ {ts0+17*tper} {lt8+dp} {ts0+17*tper+20n} {lt8-dp} {ts0+18*tper} {lt8-dp} {ts0+18*tper+20n}
+ {lt9+dp} {ts0+19*tper} {lt9+dp} {ts0+19*tper+20n} {lt9-dp} {ts0+20*tper} {lt9-dp}
+ {ts0+20*tper+20n} {lt10+dp} {ts0+21*tper} {lt10+dp} {ts0+21*tper+20n} {lt10-dp} {ts0+22*tper}
+ {lt10-dp} {ts0+22*tper+20n} {lt11+dp} {ts0+23*tper} {lt11+dp} {ts0+23*tper+20n} {lt11-dp}
+ {ts0+24*tper} {lt11-dp} {ts0+24*tper+20n} {lt12+dp} {ts0+25*tper} {lt12+dp} {ts0+25*tper+20n}
+ {lt12-dp} {ts0+26*tper} {lt12-dp} {ts0+26*tper+20n} {lt13+dp} {ts0+27*tper} {lt13+dp}
+ {ts0+27*tper+20n} {lt13-dp} {ts0+28*tper} {lt13-dp} {ts0+28*tper+20n} {lt14+dp} {ts0+29*tper}
+ {lt14+dp} {ts0+29*tper+20n} {lt14-dp})
RX x 0 1meg

.options klu method=gear reltol=1e-4
.control
save clkc v2p v2n t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
tran 0.5n $&tstop 0 10n
linearize
let v2cm = (v(v2p) + v(v2n)) / 2
let v2d = v(v2p) - v(v2n)
foreach j 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let v2d$j = v2d
end
* What the post script needs (mode 2: one V2 for every slice, judged against the table).
let quant_tper = $&tper
let quant_tc0 = $&tc0
let quant_mode = 2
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
