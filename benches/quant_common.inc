* quant_common.inc: the body that the quantizer threshold benches share (benches/quant.sp,
* V2 from OTA2; benches/quant_mc.sp, V2 from a source with OTA2's output impedance, for
* mismatch): supplies, clock, the ladder, the search's waveforms, the 15 slices and the
* .control section.  Each deck defines the bench-only subcircuit qfix (one slice with its
* own V2) with the ports used below, and includes this file after ip/tgate.sp and
* ip/ladder.sp.
.param vrefp=1.4 vrefn=0.4 vcm=0.9 fs=1.0 kq=0.5
.param mode=0 dcm=0
.param tper=781.25n tramp=1u tc0=2u
* Search step dsrch, made by a current into a 1 nF hold capacitor in a 100 ns window
* 100 ns into CLK's low half; the first window follows the first decision (cycle nset).
* nsrch decisions a slice (at most 12; each deck sets it before including this file): the
* last move is dsrch / 2^(nsrch-2), the width of the final bracket: 0.5 mV with 7 (the figure
* within 0.25 mV of the threshold), 16 uV with 12 at 1.5 times the run time (each decision is
* a clock cycle, and the bias and the OTA2s settle in the nset before).  Both decks take 7.
.param dsrch=16m csrch=1n twin=100n
* The search starts soff above the table threshold, never on it: slice 7's table threshold
* is 0 V, where its symmetric slice sits on its own threshold, and a first decision there
* resolved only after CLKC fell, so the bench read one side and the search moved to the
* other (docs/failures.md).  0.1 mV is 10 times the 10 uV that the comparator bench resolves
* within its time (design review R5) and well inside the search's reach (2 dsrch).
.param soff=0.1m
.param tsrch={tc0 + (nset + 0.5)*tper + 100n}
.param tsend={tc0 + (nsrch + nset - 1.5)*tper + 250n}
.param gsrch={(1 - mode)*dsrch*csrch/twin} tsrch0={tsrch - 200n}
* The run starts from a supply ramp (every node at 0 V, so the operating point is trivial),
* the clock from tc0; the bias and the OTA2s settle in cycles 0 to nset - 1 (each deck sets
* nset before including this file: 3 in quant.sp, whose OTA2s settle; 1 in quant_mc.sp).  The
* search's start: V2 set to its table threshold plus soff in cycle nset - 1's PHI2.
* Staircase: -8 mV at the start, +1 mV in each later PHI2.
.param ton={tc0 + (nset - 0.5)*tper + 100n}
.param nstair={mode*17}
.param ndec={(1 - mode)*nsrch + mode*17}
.param ncyc={ndec + nset + mode}
* Decisions judged: cycles nset .. nset + nsrch - 1 (search) or nset .. nset + 16 (staircase).
.param nfirst={nset}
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

* Each tap's run to its two slices (estimate, as in quant).
CWTAP0 tap0 0 20f
CWTAP1 tap1 0 20f
CWTAP2 tap2 0 20f
CWTAP3 tap3 0 20f
CWTAP4 tap4 0 20f
CWTAP5 tap5 0 20f
CWTAP6 tap6 0 20f
CWTAP7 tap7 0 20f
CWTAP8 tap8 0 20f
CWTAP9 tap9 0 20f
CWTAP10 tap10 0 20f
CWTAP11 tap11 0 20f
CWTAP12 tap12 0 20f
CWTAP13 tap13 0 20f
CWTAP14 tap14 0 20f

* ---- The search's shared waveforms -----------------------------------------------------
* win: 1 in each search window;  on: 0, then 1 from cycle 1's PHI2;  stair: the staircase.
VWIN win 0 pulse(0 1 {tsrch-1n} 2n 2n {twin-2n} {tper})
VON on 0 pwl(0 0 {ton} 0 {ton+20n} 1)
BSTAIR stair 0 V = {mode} * (-8m + 1m * min({nstair}, max(0, floor((time - {ton}) / {tper}))))


* Slice j: REFP = TAP(j), REFN = TAP(14-j), thr = k t_(j+1) FS = (2 f_j - 1) FS, f_j the tap
* fractions of the table (ip/ladder.sp).
.param lt0={fs*(2*ladder_f0-1)} lt1={fs*(2*ladder_f1-1)} lt2={fs*(2*ladder_f2-1)}
.param lt3={fs*(2*ladder_f3-1)} lt4={fs*(2*ladder_f4-1)} lt5={fs*(2*ladder_f5-1)}
.param lt6={fs*(2*ladder_f6-1)} lt7={fs*(2*ladder_f7-1)} lt8={fs*(2*ladder_f8-1)}
.param lt9={fs*(2*ladder_f9-1)} lt10={fs*(2*ladder_f10-1)} lt11={fs*(2*ladder_f11-1)}
.param lt12={fs*(2*ladder_f12-1)} lt13={fs*(2*ladder_f13-1)} lt14={fs*(2*ladder_f14-1)}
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
