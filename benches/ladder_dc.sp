ADAMOD ladder alone: the 15 taps against the level table at the operating point
* The reference ladder by itself (its drawn and extracted netlist under signoff/ladder.toml),
* references at 1.4 V and 0.4 V through 5 Ohm each, no load on the taps; run under mismatch
* too, where it carries the string's unit mismatch.  TAP(i) = VREFN + f_i (VREFP - VREFN),
* with f_i the .param ladder_f0..ladder_f14 that the ladder's generator writes from the table.
*   tap_err_mv   largest |TAP(i) - table| over the 15 taps, mV
*   thr_err_mv   largest |(TAP(i) - TAP(14-i)) - table| over the 15 differential thresholds, mV
*   ladder_ua    current drawn from VREFP
.include ../ip/ladder.sp
.param vrefp=1.4 vrefn=0.4
.csparam vrefp={vrefp}
.csparam vrefn={vrefn}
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

VRP vrefp_s 0 {vrefp}
RRP vrefp_s vrefp 5
VRN vrefn_s 0 {vrefn}
RRN vrefn_s vrefn 5
XL vrefp vrefn tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 0
+ ladder

.control
let f = vector(15)
let k = 0
foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let f[k] = lf$i
  let k = k + 1
end
let vtab = vrefn + f * (vrefp - vrefn)
op
let vop = vector(15)
let k = 0
foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let vop[k] = v(tap$i)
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
print vop vtab
print tap_err_mv thr_err_mv ladder_ua
.endc
.end
