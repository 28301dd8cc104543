ADAMOD comparator: resolution of a 10 uV input about its own decision threshold, clocked by clkgen
* One slice of the quantizer as ip/quant.sp builds it (its comparator 9): the slice input
* (ip/preamp.sp) samples the taps REFP = TAP9 and REFN = TAP5 (threshold k t_10 FS =
* 71.9 mV) on its capacitors in PHI2 and takes V2 in PHI1D, its static preamp drives the
* StrongARM latch, whose own reference pair is held at VSS, and the latch fires on CLKC.
* The references come at the table's tap values through the ladder's mid-string Thevenin
* resistance and its tap decoupling; V2 comes through a source resistance with OTA2's
* estimated load; the preamp's tail bias comes from the bias block.
* The threshold is found first, in the same run (the slice's own threshold, which its
* charge injection and kickback set some way from the table's tap difference).  A
* bench-only bisection moves the differential input after each decision of cycles 1..10 by
* 1 mV, 0.5 mV, ... 2 uV toward the threshold (down after Q = 1, up after Q = 0; a step of
* V2 in PHI2, as OTA2 moves it), so the input ends within about 2 uV of the threshold
* (reach +/-2 mV: beyond it the decisions below do not toggle and the figures fail).
* Then, about that threshold: cycle 11 decides +2 mV (Q = 1), cycle 12 decides -10 uV
* (QB rises), cycle 13 decides +10 uV (Q rises): each test decision flips the SR latch.
* Figures:
*   resolve_ns         CLKC's rise to Q or QB at 90 % of vdd, worst of cycles 12 and 13
*   resolve_margin_ns  CLK's fall less that time, worst of the two: the first edge that reads
*                      T is CLK's fall, where the decoder takes it (the DACs take it later,
*                      at PHI2D's rise; design review R5 and the third review's minor items)
*   resolve_margin_phi2d_ns  PHI2D's rise less that time (the DACs' margin), printed
*   decisions_right    2 when both test decisions are right, as read at CLK's fall
*   thr_shift_uv       the threshold as built less the table's tap difference, uV,
*                      differential at V2 (where the search ended)
*   comp_uw, preamp_uw the latch's (VDDD) and the preamp's (VDDA) power, cycles 12-13
*   gap12_ns, gap21_ns, phi1d_lag_ns, clkc_delay_ns, clkc_low_before_phi2_ns, clkgen_uw
*                      clkgen with the estimated switch loads
* Last run: `signoff sim signoff/adamod.toml comparator --corner tt` (2026-12-23, schematic):
*   thr_shift_uv -64.5, resolve_ns 3.49, resolve_margin_ns 241.9, decisions_right 2,
*   clkc_delay_ns 145.4 (PHI1D's rise to CLKC's), gap12_ns 4.85, gap21_ns 4.65.
*   The figures at every corner are in the README's table (the sign-off run).
.include ../ip/ladder.sp
.param vrefp=1.4 vrefn=0.4 vcm=0.9
.param refp={vrefn + ladder_f9*(vrefp - vrefn)} refn={vrefn + ladder_f5*(vrefp - vrefn)}
.param halfdiff={(refp - refn)/2} dv=10u
.param v2pmid={vcm + halfdiff} v2nmid={vcm - halfdiff}
.param tper=781.25n
* Cycle n: CLK rises at tc0 + n tper (PHI1, decision on CLKC), falls half a period later.
.param tc0=20n
* Search: step of cycle n (n = 1..10) is dsrch / 2^(n-1), made in a 100 ns window 100 ns
* into CLK's low half, by a current into a 1 nF hold capacitor.
.param dsrch=1m csrch=1n twin=100n
.param tsrch={tc0 + 1.5*tper + 100n} tsend={tc0 + 10.5*tper + 250n}
* The same for the current's expression: its gain, and the origin of its halving count
* (ngspice puts a {} value into a B expression without brackets, so only single values).
.param gsrch={dsrch*csrch/twin} tsrch0={tsrch - 200n}
* Supplies: separate pins so that each block's power is read alone.
VDDC vddc 0 {vdd}
VDDK vddk 0 {vdd}
VDDP vddp 0 {vdd}
VDDB vddb 0 {vdd}
XB vddb 0 VBN VBP VBNC VBPC bias
* Clock: 1.28 MHz, 50 % duty, 1 ns edges, through 1 kohm.
VCLK clks 0 pulse(0 {vdd} {tc0} 1n 1n {tper/2-1n} {tper})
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
* CLKC: the other 14 latches (tail and reset gates ~8 fF each) and the CLKC tree, estimate
CLKC CLKC 0 0.15p
* References: table tap values through the mid-string Thevenin resistance (111 kohm / 4),
* with the tap decoupling (1.8 pF MIM) and a second preamp's reference gate (estimate).
VRP refps 0 {refp}
VRN refns 0 {refn}
RRP refps REFP 28k
RRN refns REFN 28k
CRP REFP 0 1.84p
CRN REFN 0 1.84p
* ---- Bench-only input: the table's threshold + the search's correction vs + the test vt --
* Search: the window source is 1 in each window; the current is zero outside them and
* after the last one.  Q = 1 (input above threshold) lowers vs, Q = 0 raises it.
VWIN win 0 pulse(0 1 {tsrch-1n} 2n 2n {twin-2n} {tper})
BSRCH vs 0 I = {gsrch} * pow(0.5, floor((time - {tsrch0})/{tper}))
+ * (2*v(Q)/{vdd} - 1) * v(win) * (time < {tsend})
CSRCH vs 0 {csrch}
RSRCH vs 0 1T
* Test: 0 through the search, then +2 mV, -dv, +dv for cycles 11, 12, 13, each set 50 ns
* into the low half of the cycle before.
VTST vt 0 pwl(0 0 {tc0+10.5*tper+50n} 0 {tc0+10.5*tper+60n} 2m
+ {tc0+11.5*tper+50n} 2m {tc0+11.5*tper+60n} {-dv}
+ {tc0+12.5*tper+50n} {-dv} {tc0+12.5*tper+60n} {dv})
BIP v2ps 0 V = {v2pmid} + (v(vs) + v(vt))/2
BIN v2ns 0 V = {v2nmid} - (v(vs) + v(vt))/2
* V2 through 2 kohm with 1 pF of OTA2 output, integrator load and the 15 preamp gates
* (estimate).
RIP v2ps V2P 2k
RIN v2ns V2N 2k
CIP V2P 0 1p
CIN V2N 0 1p
* ---- The quantizer's slice: preamp, then the latch with its reference pair at VSS --------
XPRE V2P V2N REFP REFN AP AN PHI1D PHI1DB PHI2 PHI2B PHI2D PHI2DB VBN vddp vddc 0 preamp
XDUT AP AN 0 0 CLKC Q QB vddc 0 comparator
* Load on Q: the DAC switch drivers, about 4 sky130_fd_sc_hd gate inputs plus wire (estimate);
* QB: wire only (estimate).
CQ Q 0 15f
CQB QB 0 5f
* Tight tolerances: a 10 uV decision is below the default reltol's numerical noise.
.options method=gear reltol=1e-5 vntol=1e-8 abstol=1e-13
.tran 0.1n {tc0+14*tper}
.save v(CLK) v(PHI1) v(PHI1D) v(PHI2) v(PHI2D) v(CLKC) v(Q) v(QB) v(vs) i(VDDC) i(VDDK) i(VDDP)
* Where the search ended: just before cycle 11's decision.
.meas tran vs_end find v(vs) at={tc0+11*tper}
.meas tran thr_shift_uv param='vs_end*1e6'
.meas tran tc12 when v(CLKC)={vdd/2} rise=1 td={tc0+12*tper}
.meas tran tc13 when v(CLKC)={vdd/2} rise=1 td={tc0+13*tper}
.meas tran tqb12 when v(QB)={0.9*vdd} rise=1 td={tc0+12*tper}
.meas tran tq13 when v(Q)={0.9*vdd} rise=1 td={tc0+13*tper}
.meas tran tp12 when v(PHI2D)={vdd/2} rise=1 td={tc0+12*tper}
.meas tran tp13 when v(PHI2D)={vdd/2} rise=1 td={tc0+13*tper}
.meas tran resolve_neg_ns param='(tqb12-tc12)*1e9'
.meas tran resolve_pos_ns param='(tq13-tc13)*1e9'
.meas tran resolve_ns param='max(resolve_neg_ns, resolve_pos_ns)'
* CLK's fall at the macro's pin (the node after the clock's source resistance), where the
* decoder takes T: the first edge that reads it.
.meas tran tk12 when v(CLK)={vdd/2} fall=1 td={tc0+12*tper}
.meas tran tk13 when v(CLK)={vdd/2} fall=1 td={tc0+13*tper}
.meas tran resolve_margin_ns param='min(tk12-tqb12, tk13-tq13)*1e9'
.meas tran resolve_margin_phi2d_ns param='min(tp12-tqb12, tp13-tq13)*1e9'
* Decisions held at CLK's fall: Q low in cycle 12, high in cycle 13 (1 = right, 0 = wrong).
.meas tran q12 find v(Q) when v(CLK)={vdd/2} fall=1 td={tc0+12*tper}
.meas tran q13 find v(Q) when v(CLK)={vdd/2} fall=1 td={tc0+13*tper}
.meas tran decisions_right param='(q12 < 0.1*vdd) + (q13 > 0.9*vdd)'
* Clock gaps at 50 % of vdd (cycle 12): PHI1D fall to PHI2 rise, PHI2D fall to PHI1 rise.
.meas tran t1df when v(PHI1D)={vdd/2} fall=1 td={tc0+12*tper}
.meas tran t2r when v(PHI2)={vdd/2} rise=1 td={tc0+12*tper}
.meas tran t2df when v(PHI2D)={vdd/2} fall=1 td={tc0+12*tper}
.meas tran t1r when v(PHI1)={vdd/2} rise=1 td={tc0+12*tper}
.meas tran t1dr when v(PHI1D)={vdd/2} rise=1 td={tc0+12*tper}
.meas tran t1f when v(PHI1)={vdd/2} fall=1 td={tc0+12*tper}
.meas tran tcf when v(CLKC)={vdd/2} fall=1 td={tc0+12*tper}
.meas tran gap12_ns param='(t2r-t1df)*1e9'
.meas tran gap21_ns param='(t1r-t2df)*1e9'
.meas tran phi1d_lag_ns param='(t1df-t1f)*1e9'
.meas tran clkc_delay_ns param='(tc12-t1dr)*1e9'
.meas tran clkc_low_before_phi2_ns param='(t2r-tcf)*1e9'
* Power over cycles 12 and 13.
.meas tran ic avg i(VDDC) from={tc0+12*tper} to={tc0+14*tper}
.meas tran ik avg i(VDDK) from={tc0+12*tper} to={tc0+14*tper}
.meas tran ip avg i(VDDP) from={tc0+12*tper} to={tc0+14*tper}
.meas tran comp_uw param='-ic*vdd*1e6'
.meas tran preamp_uw param='-ip*vdd*1e6'
.meas tran clkgen_uw param='-ik*vdd*1e6'
.end
