ADAMOD ladder bench: the 15 taps against the level table, the string's current, and the taps at the comparators' decisions
* TAP(i) = VCM + k t_(i+1) FS / 2 = VREFN + f_i (VREFP - VREFN), with f_i the .param
* ladder_f0..ladder_f14 that the ladder's generator writes from the level table.
* References at 1.4 V and 0.4 V (every corner), each through 5 Ohm.
* Case 1 (operating point, string alone but for the comparators' gates); run under
* mismatch too, where it carries the string's unit mismatch:
*   tap_err_mv   largest |TAP(i) - table| over the 15 taps, mV
*   thr_err_mv   largest |(TAP(i) - TAP(14-i)) - k t_(i+1) FS| over the 15 comparators'
*                differential thresholds, mV
*   ladder_ua    current drawn from VREFP;  ladder_uw  power in the string (I (VREFP - VREFN))
* Both single-ended and differential errors count: the preamp's zero crossing is exact only
* when its reference pair and V2 share a common mode, and a common-mode shift of the two
* taps moves a large threshold by up to twice that shift (a DC sweep of one preamp at tt:
* +2 mV on the taps' common mode moved a 0.403 V threshold by +4.0 mV, a 36 mV one by +1.4 mV).
* Case 2 (transient, the quantizer as the ladder's load): the 15 slices of the quantizer
* (each samples its two taps on capacitors in PHI2 and takes V2 in PHI1D, then a static
* preamp and a StrongARM latch) clocked by clkgen at 1.28 MHz, V2 stepping through eight
* values across the codes (one a cycle, in PHI2), so that every slice's capacitors return
* to the taps from a different V2 each cycle.  A tap matters at the instant its capacitors
* leave it, PHI2D's fall (the slice then holds the sampled value); each tap is read 1 ns
* before PHI2D falls in cycles 3..9:
*   tap_kick_mv     largest |TAP(i) - its operating-point value| at those instants, mV
*   tap_dec_err_mv  largest |TAP(i) - table| at those instants, mV
*   thr_dec_err_mv  largest differential threshold error at those instants, mV
* Case 2 runs in the nominal run only (MC_MM_SWITCH = 0, which the kit's header sets): the
* kick is systematic, and under mismatch the operating point alone is judged.
* Last run: `signoff sim signoff/adamod.toml ladder --corner tt` (2026-12-23, schematic ladder
* and quantizer): tap_err_mv 0.018, thr_err_mv 0.036, ladder_ua 8.98; tap_kick_mv 2.45,
* tap_dec_err_mv 2.45 (the taps' common shift, which no slice sees), thr_dec_err_mv 0.14;
* under 30 mismatch samples tap_err_mv 0.53 (mean + 3 sigma).
* Last run: signoff sim signoff/adamod.toml ladder --corner tt --samples 0 (2026-12-23,
*   schematic) printed tap_err_mv 0.0181, thr_err_mv 0.03619, ladder_ua 8.983, ladder_uw
*   8.982, tap_kick_mv 1.743, tap_dec_err_mv 1.743, thr_dec_err_mv 0.05216.
* Under mismatch, the sign-off run inside bash .ci/run on a clean clone of commit 514a96e
* (2026-12-22, schematic) gave the row ladder_tap_mismatch 0.4748 mV (3 sigma of 30, tt), and
* ladder_tap_err 1.743 / 1.695 / 1.715 mV at tt / ss_cold / ff_hot (pending).
.include ../ip/ladder.sp
.include ../ip/quant.sp
* The preamps' tail bias VBN comes from the bias block, as in the modulator.
.param vrefp=1.4 vrefn=0.4 vcm=0.9 fs=1.0 kq=0.5
.param tper=781.25n
.csparam vrefp={vrefp}
.csparam vrefn={vrefn}
.csparam tper={tper}
.csparam vdd={vdd}
.csparam mmsw={MC_MM_SWITCH}
.csparam lf0={ladder_f0}
.csparam lf1={ladder_f1}
.csparam lf2={ladder_f2}
.csparam lf3={ladder_f3}
.csparam lf4={ladder_f4}
.csparam lf5={ladder_f5}
.csparam lf6={ladder_f6}
.csparam lf7={ladder_f7}
.csparam lf8={ladder_f8}
.csparam lf9={ladder_f9}
.csparam lf10={ladder_f10}
.csparam lf11={ladder_f11}
.csparam lf12={ladder_f12}
.csparam lf13={ladder_f13}
.csparam lf14={ladder_f14}

* References and supply, each through a real source impedance.
VRP vrefp_s 0 {vrefp}
RRP vrefp_s vrefp 5
VRN vrefn_s 0 {vrefn}
RRN vrefn_s vrefn 5
VDDD vddd_s 0 {vdd}
RDDD vddd_s vddd 0.5
VDDA vdda_s 0 {vdd}
RDDA vdda_s vdda 0.5
XB vdda 0 vbn vbp vbnc vbpc bias
* Clock: 1.28 MHz, 1 ns edges, through 50 Ohm, into clkgen (the quantizer's phases and
* CLKC, as in the modulator), with the two integrators' estimated phase loads (as in
* int1_step and quant).  Cycle c starts at 20 ns + c tper.
VCK clk_s 0 PULSE(0 {vdd} 20n 1n 1n {tper/2-1n} {tper})
RCK clk_s clk 50
XCK clk phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db clkc vddd 0 clkgen
CL1 phi1 0 400f
CL1B phi1b 0 400f
CL1D phi1d 0 500f
CL1DB phi1db 0 500f
CL2 phi2 0 400f
CL2B phi2b 0 400f
CL2D phi2d 0 500f
CL2DB phi2db 0 500f
* V2 (differential, about VCM): one value a cycle, changed 20 ns into PHI2, through
* 2 kOhm per side with 1 pF (OTA2's output and integrator, estimate).  Values in units of
* k FS: 0, +0.5, -0.9, +0.1, -0.3, +0.95, -0.05, +0.25 (codes 8, 13, 1, 9, 5, 15, 7, 11).
.param d0=0 d1=0.5 d2=-0.9 d3=0.1 d4=-0.3 d5=0.95 d6=-0.05 d7=0.25
.param tq={20n + tper/2 + 20n}
VV2P v2p_s 0 PWL(0 {vcm+kq*fs*d0/2} {tq} {vcm+kq*fs*d0/2} {tq+5n} {vcm+kq*fs*d1/2}
+ {tq+tper} {vcm+kq*fs*d1/2} {tq+tper+5n} {vcm+kq*fs*d2/2}
+ {tq+2*tper} {vcm+kq*fs*d2/2} {tq+2*tper+5n} {vcm+kq*fs*d3/2}
+ {tq+3*tper} {vcm+kq*fs*d3/2} {tq+3*tper+5n} {vcm+kq*fs*d4/2}
+ {tq+4*tper} {vcm+kq*fs*d4/2} {tq+4*tper+5n} {vcm+kq*fs*d5/2}
+ {tq+5*tper} {vcm+kq*fs*d5/2} {tq+5*tper+5n} {vcm+kq*fs*d6/2}
+ {tq+6*tper} {vcm+kq*fs*d6/2} {tq+6*tper+5n} {vcm+kq*fs*d7/2}
+ {tq+7*tper} {vcm+kq*fs*d7/2} {tq+7*tper+5n} {vcm+kq*fs*d0/2}
+ {tq+8*tper} {vcm+kq*fs*d0/2} {tq+8*tper+5n} {vcm+kq*fs*d1/2})
VV2N v2n_s 0 PWL(0 {vcm-kq*fs*d0/2} {tq} {vcm-kq*fs*d0/2} {tq+5n} {vcm-kq*fs*d1/2}
+ {tq+tper} {vcm-kq*fs*d1/2} {tq+tper+5n} {vcm-kq*fs*d2/2}
+ {tq+2*tper} {vcm-kq*fs*d2/2} {tq+2*tper+5n} {vcm-kq*fs*d3/2}
+ {tq+3*tper} {vcm-kq*fs*d3/2} {tq+3*tper+5n} {vcm-kq*fs*d4/2}
+ {tq+4*tper} {vcm-kq*fs*d4/2} {tq+4*tper+5n} {vcm-kq*fs*d5/2}
+ {tq+5*tper} {vcm-kq*fs*d5/2} {tq+5*tper+5n} {vcm-kq*fs*d6/2}
+ {tq+6*tper} {vcm-kq*fs*d6/2} {tq+6*tper+5n} {vcm-kq*fs*d7/2}
+ {tq+7*tper} {vcm-kq*fs*d7/2} {tq+7*tper+5n} {vcm-kq*fs*d0/2}
+ {tq+8*tper} {vcm-kq*fs*d0/2} {tq+8*tper+5n} {vcm-kq*fs*d1/2})
RV2P v2p_s v2p 2k
RV2N v2n_s v2n 2k
CV2P v2p 0 1p
CV2N v2n 0 1p

* The quantizer holds the ladder (XDUT.XL) and its 15 comparators.
XDUT v2p v2n vrefp vrefn phi1d phi1db phi2 phi2b phi2d phi2db clkc t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 vbn vdda vddd 0
+ quant
* T outputs: the DAC switch drivers, about 4 sky130_fd_sc_hd gate inputs and wire (estimate).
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

.control
* The table's fractions (from ip/ladder.sp) as a vector.
let f = vector(15)
let k = 0
foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let f[k] = lf$i
  let k = k + 1
end
let vtab = vrefn + f * (vrefp - vrefn)
* ---- Case 1: operating point -------------------------------------------------------
op
let vop = vector(15)
let k = 0
foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let vop[k] = v(xdut.tap$i)
  let k = k + 1
end
let err = vop - vtab
let tap_err_mv = vecmax(abs(err)) * 1e3
let dthr = vector(15)
let k = 0
while k < 15
  let dthr[k] = err[k] - err[14 - k]
  let k = k + 1
end
let thr_err_mv = vecmax(abs(dthr)) * 1e3
let ladder_ua = -i(vrp) * 1e6
let ladder_uw = ladder_ua * (v(vrefp) - v(vrefn))
print vop vtab
print tap_err_mv thr_err_mv ladder_ua ladder_uw
* Under mismatch, the operating point alone.
if mmsw > 0
  quit
end
* Keep the operating point's taps where the transient's plot sees them.
setplot const
let vopc = op1.vop
* ---- Case 2: clocked quantizer on the ladder ----------------------------------------
save v(xdut.tap0) v(xdut.tap1) v(xdut.tap2) v(xdut.tap3) v(xdut.tap4) v(xdut.tap5) v(xdut.tap6)
+ v(xdut.tap7) v(xdut.tap8) v(xdut.tap9) v(xdut.tap10) v(xdut.tap11) v(xdut.tap12) v(xdut.tap13)
+ v(xdut.tap14) v(phi2d) v(clkc) v(t0) v(t7) v(t14)
tran 0.5n 7.6u 0 0.5n
* On a uniform 0.5 ns grid, so that an instant is an index.
linearize
* samp[7 k + c - 3]: tap k 1 ns before PHI2D falls at the start of cycle c (c = 3..9),
* the instant at which the slices' capacitors leave the taps.
let tfal = vector(7)
let vhalf = $&vdd / 2
let c = 3
while c < 10
  let tsr = 20n + c * tper - 20n
  meas tran tphi2d_fall when v(phi2d)=$&vhalf fall=1 td=$&tsr
  let tfal[c - 3] = tphi2d_fall
  let c = c + 1
end
let samp = vector(105)
let k = 0
foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let c = 3
  while c < 10
    let n = floor((tfal[c - 3] - 1n) / 0.5n + 0.5)
    let samp[7*k + c - 3] = v(xdut.tap$i)[n]
    let c = c + 1
  end
  let k = k + 1
end
let kick = 0
let decerr = 0
let thrdec = 0
let m = 0
while m < 105
  let k = floor(m / 7)
  let mm = m + 7 * (14 - 2 * k)
  if abs(samp[m] - vopc[k]) > kick
    let kick = abs(samp[m] - vopc[k])
  end
  if abs(samp[m] - vtab[k]) > decerr
    let decerr = abs(samp[m] - vtab[k])
  end
  let dt = abs((samp[m] - samp[mm]) - (vtab[k] - vtab[14 - k]))
  if dt > thrdec
    let thrdec = dt
  end
  let m = m + 1
end
let tap_kick_mv = kick * 1e3
let tap_dec_err_mv = decerr * 1e3
let thr_dec_err_mv = thrdec * 1e3
print tap_kick_mv tap_dec_err_mv thr_dec_err_mv
.endc
.end
