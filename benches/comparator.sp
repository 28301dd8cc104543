ADAMOD comparator: resolution of a 10 uV input at the decision threshold, clocked by clkgen
* One comparator (the quantizer's comparator 9: REFP = TAP9, REFN = TAP5, threshold
* k t_10 FS = 71.9 mV) decides an input 10 uV above and below its threshold, the sign
* alternating every cycle, so Q and QB toggle every cycle. The references come at the
* table's tap values through the ladder's mid-string Thevenin resistance and its tap
* decoupling; V2 comes through a source resistance with OTA2's estimated load.
* Figures: resolve_ns (CLKC's rise to Q or QB at 90 % of vdd, worst of both signs),
* resolve_margin_ns (PHI2D's rise less that time), comp_uw, and the clkgen's gap12_ns,
* gap21_ns, clkc_delay_ns, clkgen_uw with the estimated switch loads.
.include ../ip/ladder.sp
.param vrefp=1.4 vrefn=0.4 vcm=0.9
.param refp={vrefn + ladder_f9*(vrefp - vrefn)} refn={vrefn + ladder_f5*(vrefp - vrefn)}
.param halfdiff={(refp - refn)/2} dv=10u
.param tper=781.25n
* Supplies: separate pins so that each block's power is read alone.
VDDC vddc 0 {vdd}
VDDK vddk 0 {vdd}
* Clock: 1.28 MHz, 50 % duty, 1 ns edges, through 1 kohm.
VCLK clks 0 pulse(0 {vdd} 20n 1n 1n {tper/2-1n} {tper})
RCLK clks CLK 1k
XCK CLK PHI1 PHI1B PHI1D PHI1DB PHI2 PHI2B PHI2D PHI2DB CLKC vddk 0 clkgen
* Estimated switch loads (estimates from the architecture's switch counts):
CL1 PHI1 0 0.6p
CL1B PHI1B 0 0.6p
CL1D PHI1D 0 1p
CL1DB PHI1DB 0 1p
CL2 PHI2 0 0.6p
CL2B PHI2B 0 0.6p
* PHI2D, PHI2DB: 0.3 pF of switches plus 30 sky130_fd_sc_hd NAND inputs (~2.4 fF each), estimate
CL2D PHI2D 0 0.37p
CL2DB PHI2DB 0 0.37p
* CLKC: the other 14 comparators (tail and reset gates ~8 fF each) and the CLKC tree, estimate
CLKC CLKC 0 0.15p
* References: table tap values through the mid-string Thevenin resistance (111 kohm / 4),
* with the tap decoupling (1.8 pF MIM) and a second comparator's reference gate (estimate).
VRP refps 0 {refp}
VRN refns 0 {refn}
RRP refps REFP 28k
RRN refns REFN 28k
CRP REFP 0 1.84p
CRN REFN 0 1.84p
* V2: threshold +/- 5 uV per side, sign alternating every cycle (changed while CLK is low,
* 50 ns into PHI2), through 2 kohm with 1 pF of OTA2 output and integrator load (estimate).
VIP v2ps 0 pulse({vcm+halfdiff-dv/2} {vcm+halfdiff+dv/2} {20n+tper/2+50n} 10n 10n {tper-10n} {2*tper})
VIN v2ns 0 pulse({vcm-halfdiff+dv/2} {vcm-halfdiff-dv/2} {20n+tper/2+50n} 10n 10n {tper-10n} {2*tper})
RIP v2ps V2P 2k
RIN v2ns V2N 2k
CIP V2P 0 1p
CIN V2N 0 1p
XDUT V2P V2N REFP REFN CLKC Q QB vddc 0 comparator
* Load on Q: the DAC switch drivers, about 4 sky130_fd_sc_hd gate inputs plus wire (estimate);
* QB: wire only (estimate).
CQ Q 0 15f
CQB QB 0 5f
* Tight tolerances: a 10 uV decision is below the default reltol's numerical noise.
.options method=gear reltol=1e-5 vntol=1e-8 abstol=1e-13
.tran 0.1n 4800n
.save v(CLK) v(PHI1) v(PHI1D) v(PHI2) v(PHI2D) v(CLKC) v(Q) v(QB) i(VDDC) i(VDDK)
* Cycle 4 (CLK high from 20 ns + 4 T) has the + sign... cycle n has sign (-1)^(n+1).
.meas tran tc4 when v(CLKC)={vdd/2} rise=1 td={20n+4*tper}
.meas tran tc5 when v(CLKC)={vdd/2} rise=1 td={20n+5*tper}
.meas tran tqb4 when v(QB)={0.9*vdd} rise=1 td={20n+4*tper}
.meas tran tq5 when v(Q)={0.9*vdd} rise=1 td={20n+5*tper}
.meas tran tp4 when v(PHI2D)={vdd/2} rise=1 td={20n+4*tper}
.meas tran tp5 when v(PHI2D)={vdd/2} rise=1 td={20n+5*tper}
.meas tran resolve_neg_ns param='(tqb4-tc4)*1e9'
.meas tran resolve_pos_ns param='(tq5-tc5)*1e9'
.meas tran resolve_ns param='max(resolve_neg_ns, resolve_pos_ns)'
.meas tran resolve_margin_ns param='min(tp4-tqb4, tp5-tq5)*1e9'
* Decisions held at PHI2D's rise: Q low in cycle 4, high in cycle 5 (1 = right, 0 = wrong).
.meas tran q4 find v(Q) when v(PHI2D)={vdd/2} rise=1 td={20n+4*tper}
.meas tran q5 find v(Q) when v(PHI2D)={vdd/2} rise=1 td={20n+5*tper}
.meas tran decisions_right param='(q4 < 0.1*vdd) + (q5 > 0.9*vdd)'
* Clock gaps at 50 % of vdd (cycle 4): PHI1D fall to PHI2 rise, PHI2D fall to PHI1 rise.
.meas tran t1df when v(PHI1D)={vdd/2} fall=1 td={20n+4*tper}
.meas tran t2r when v(PHI2)={vdd/2} rise=1 td={20n+4*tper}
.meas tran t2df when v(PHI2D)={vdd/2} fall=1 td={20n+4*tper}
.meas tran t1r when v(PHI1)={vdd/2} rise=1 td={20n+4*tper}
.meas tran t1dr when v(PHI1D)={vdd/2} rise=1 td={20n+4*tper}
.meas tran t1f when v(PHI1)={vdd/2} fall=1 td={20n+4*tper}
.meas tran tcf when v(CLKC)={vdd/2} fall=1 td={20n+4*tper}
.meas tran gap12_ns param='(t2r-t1df)*1e9'
.meas tran gap21_ns param='(t1r-t2df)*1e9'
.meas tran phi1d_lag_ns param='(t1df-t1f)*1e9'
.meas tran clkc_delay_ns param='(tc4-t1dr)*1e9'
.meas tran clkc_low_before_phi2_ns param='(t2r-tcf)*1e9'
* Power over cycles 4 and 5.
.meas tran ic avg i(VDDC) from={20n+4*tper} to={20n+6*tper}
.meas tran ik avg i(VDDK) from={20n+4*tper} to={20n+6*tper}
.meas tran comp_uw param='-ic*vdd*1e6'
.meas tran clkgen_uw param='-ik*vdd*1e6'
.end
