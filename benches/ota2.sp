ADAMOD ota2 bench: OTA2 closed as in INT2 and loaded by the quantizer, loop gains in both phases
* OTA2 with the loads of the second integrator (INT2) and of the quantizer's inputs, the
* switches as transistors held on or off by DC phase levels:
*   PHI2 (integrating): Ci2 (139 DAC2 unit cells, 0.507 pF) per side from V2 to the summing
*        node, DAC2 and Cs2 (139 units each per side) joined to the summing node by their top-plate switch.
*   PHI1 (holding V2): DAC2 and Cs2 top plates at VCM, OTA2 closes on Ci2 alone
*        (feedback ~1).
* The quantizer's load is that of the quant cell: the 15 slice inputs (ip/preamp.sp, one
* instance with m = 15, taps at VCM, fed from the bias pin so that ota_ua stays OTA2's).
* In PHI1 their sampling capacitors sit on V2, in series with the preamps' gates (each held
* on its own drain in PHI2); in PHI2 they sit on the taps, and V2 sees only their switches.
* Loop gains are read with Tian's probe (voltage and current injection at one break,
* combined as T = (Tv Ti - 1) / (Tv + Ti + 2)): the differential loop is broken between
* each summing node and OTA2's input pin (driven with opposite signs on the two sides),
* the common-mode feedback loop between CMO and CMI (the two ports the parent ties).
* The switches are those of the int2 cell: the top plates of DAC2 and Cs2 reach VCM (PHI1)
* and the summing node (PHI2) through 4/8 um low-threshold gates (tgate_lvt, XTVP/XTVN,
* XTSP/XTSN); Cs2's bottom plate reaches V1 (PHI1D; a source at VCM here) and VCM (PHI2D)
* through 2/4 um ones (XS1P/XS1N, XS2P/XS2N). tsw_kohm is the top-plate switch's resistance
* at the PHI2 operating point (0.37 to 1.55 kOhm): its pole lies far above the crossover.
* Polarity (design review Q6): OUTP must rise with INP - INN. Each open-loop run first
* reads the real part of the transfer at 10 Hz, far below the first pole; only if it is
* positive are the gain and the unity-gain frequency read, so an inverted OTA prints no
* gain_db, ugb_mhz or dcpath_shift_db.
* DC paths (design review R4): the summing nodes and CMO see only capacitors in the AC
* phases. Each gets a bench-only 1 GOhm path. The summing nodes' source takes the level
* that a clocked transient of this deck (16 cycles, ideal phases) settles to at the end of
* that phase; CMO's follows the rule the switched-capacitor CMFB settles to,
* CMO - CM(out) = VBN - VCM, plus the offset the transient shows (switch charge), so that
* the operating point is well conditioned (the output CM moves ~1 V per mV of CMI).
* 1 GOhm against >= 0.1 pF is >= 0.1 ms, so the paths do not steer the transient.
* Figures:
*   gain_db, ugb_mhz  OTA2's open-loop transfer (output pins over input pins,
*                     differential) with the PHI2 load: gain at 10 Hz, 0 dB frequency
*                     (the first falling crossing, the lowest)
*   pm_phi1_deg, pm_phi2_deg, cm_pm_phi1_deg, cm_pm_phi2_deg, and fc_*_mhz crossovers
*                     (each margin the worse of the loop gain's first and last 0 dB
*                     crossings; fc the first)
*   pm_deg = min of the differential ones, cm_pm_deg = min of the common-mode ones
*   tsw_kohm          resistance of the top-plate switch of DAC2 and Cs2 (XTSP) at the PHI2
*                     operating point (real part at 100 kHz; the current read on RDBP, and
*                     Cs2's share from the ratio of the two equal MIMs' voltages)
*   out_cm_v, cmfb_v  output common mode and CMI at the PHI2 operating point
*   out_cm_phi1_v, cmfb_phi1_v  the same in PHI1; sum_cm_v summing-node level (PHI2)
*   ota_ua            OTA2's supply current (PHI2 operating point)
*   dcpath_shift_deg, dcpath_shift_db  largest |change| of the four margins and of
*                     gain_db when every DC path is made 10 GOhm
*   gain_db, ugb_mhz and dcpath_shift_db are printed only for a transfer in phase at 10 Hz
* Last run: the sign-off run of `bash .ci/run` on a clean clone of 2526cfb (2026-12-23,
* schematic), tt / ss_cold / ff_hot:
*   gain_db 65.07 / 68.40 / 60.96, ugb_mhz 52.18 / 49.88 / 57.98
*   pm_deg 86.69 / 88.45 / 85.32 (pm_phi1_deg; pm_phi2_deg 91.99 / 101.6 / 89.99)
*   cm_pm_deg 91.46 / 96.96 / 89.74, fc_phi1_mhz 57.2 / 78.9 / 52.8, fc_phi2_mhz 16.1 /
*   15.6 / 17.5
*   out_cm_v 0.910 / 0.883 / 0.938, out_cm_phi1_v 0.906 / 0.880 / 0.933, out_diff_mv 0
*   ota_ua 44.2 / 40.6 / 50.4, tsw_kohm 0.58 / 1.54 / 0.37
*   dcpath_shift_deg 0.42 / 0.47 / 0.13, dcpath_shift_db 0.001 / 0.010 / 0.029
* Under mismatch, `signoff sim signoff/adamod.toml ota2 --corner tt --samples 30`
* (2026-12-23, with the offset servo): gain_db 59.1 to 71.3, ugb_mhz 38.8 to 66.3,
* pm_deg 85.3 to 87.6, out_diff_mv within +/-7.7.
.include ../ip/tgate.sp
.param vcm=0.9 vrefp=1.4 vrefn=0.4
.csparam vdd={vdd}
.csparam vcm={vcm}
* rdb: the DAC2 bottom plates' path (below); .csparam for tsw_kohm
.param rdb=330
.csparam rdb={rdb}
* Supplies: the OTA on its own pin, the bias, the switches and preamps on others.
VDDA vdda 0 {vdd}
VDDB vddb 0 {vdd}
VDDD vddd 0 {vdd}
VCM vcm 0 {vcm}
XB vddb 0 VBN VBP VBNC VBPC bias

* ---- Phases: ideal, 1 ns edges, 4 ns gaps, the D phases 2 ns late ------------------
* The run starts inside PHI2; PHI2 falls at 100 ns, PHI1 is high from 106 ns for
* 384.625 ns; the period is 781.25 ns. The dc values are the held levels of the AC runs.
VP1 PHI1 0 dc 0 pulse(0 {vdd} 105n 1n 1n 384.625n 781.25n)
VP1B PHI1B 0 dc {vdd} pulse({vdd} 0 105n 1n 1n 384.625n 781.25n)
VP1D PHI1D 0 dc 0 pulse(0 {vdd} 107n 1n 1n 384.625n 781.25n)
VP1DB PHI1DB 0 dc {vdd} pulse({vdd} 0 107n 1n 1n 384.625n 781.25n)
VP2 PHI2 0 dc {vdd} pulse({vdd} 0 100n 1n 1n 394.625n 781.25n)
VP2B PHI2B 0 dc 0 pulse(0 {vdd} 100n 1n 1n 394.625n 781.25n)
VP2D PHI2D 0 dc {vdd} pulse({vdd} 0 102n 1n 1n 394.625n 781.25n)
VP2DB PHI2DB 0 dc 0 pulse(0 {vdd} 102n 1n 1n 394.625n 781.25n)

* ---- OTA2 and its probes ------------------------------------------------------------
XOTA xinp xinn v2p v2n vcm PHI1 PHI1B PHI2 PHI2B VBN VBP VBNC VBPC cmo cmi vdda 0 ota2
* Differential probe: return side = summing node, forward side = OTA input pin.
VDMP sump xinpa dc 0 ac 0
VDMN sumn xinna dc 0 ac 0
IDMP 0 xinp dc 0 ac 0
IDMN 0 xinn dc 0 ac 0
* Loop switch: RLP, RLN close the loop (1 mOhm); for the open-loop run they open (1 TOhm)
* and ROP, RON drive the input pins from VOL at the summing-node level instead, while the
* summing nodes stay on Ci2 with their own capacitors, so the output keeps its PHI2 load.
RLP xinpa xinp 1m
RLN xinna xinn 1m
ROP xinp volp 1T
RON xinn voln 1T
VOLP volp volpx dc 0 ac 0
VOLN voln volnx dc 0 ac 0
* the offset servo's level (below) sets the input pins' differential DC level
EOLP volpx vol svf 0 0.5
EOLN volnx vol svf 0 -0.5
VOL vol 0 dc {vcm}
* Common-mode probe: return side = CMO (sense caps), forward side = CMI (sink gates).
VCMP cmo cmi dc 0 ac 0
ICMP 0 cmi dc 0 ac 0

* ---- INT2 around it (as in the int2 cell) ---------------------------------------------
* Ci2 = 139 of DAC2's unit cells per side (0.507 pF at tt); V2P = OUTP closes on INN.
XCIP v2p sumn sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 mult=139 m=139
XCIN v2n sump sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 mult=139 m=139
* DAC2 as its 139 unit cells in one instance per side: its bottom plates reach the references (PHI2) or the
* input (PHI1) through 15 minimum element switches (about 5 kOhm each) in parallel,
* 330 Ohm to a source at VCM (the plates' DC level does not enter the AC).
XDP topp dbp sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 mult=139 m=139
XDN topn dbn sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 mult=139 m=139
RDBP dbp vcm {rdb}
RDBN dbn vcm {rdb}
* Cs2, 139 unit cells per side, on the same top plates: bottom plate to V1 in PHI1D (OTA1's
* output, a source at VCM here), to VCM in PHI2D.
XCSP topp csbp sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 mult=139 m=139
XCSN topn csbn sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 mult=139 m=139
XS1P csbp vcm PHI1D PHI1DB vddd 0 tgate_lvt wn=2 wp=4
XS1N csbn vcm PHI1D PHI1DB vddd 0 tgate_lvt wn=2 wp=4
XS2P csbp vcm PHI2D PHI2DB vddd 0 tgate_lvt wn=2 wp=4
XS2N csbn vcm PHI2D PHI2DB vddd 0 tgate_lvt wn=2 wp=4
* Top plates of DAC2 and Cs2: VCM in PHI1, summing nodes in PHI2.
XTVP topp vcm PHI1 PHI1B vddd 0 tgate_lvt wn=4 wp=8
XTVN topn vcm PHI1 PHI1B vddd 0 tgate_lvt wn=4 wp=8
XTSP topp sumn PHI2 PHI2B vddd 0 tgate_lvt wn=4 wp=8
XTSN topn sump PHI2 PHI2B vddd 0 tgate_lvt wn=4 wp=8
* INT2's and the quantizer's estimated wire loads (not extracted): summing nodes 10 fF,
* V2 50 fF (int2) plus 30 fF (quant) per side.
CWSP sump 0 10f
CWSN sumn 0 10f
CWVP v2p 0 80f
CWVN v2n 0 80f

* ---- The quantizer's load: the 15 slice inputs (ip/preamp.sp), m = 15 ---------------
* Their taps here sit at VCM, and they draw from the bias pin so that ota_ua stays OTA2's;
* their switches follow the bench's phase levels.
XPQ v2p v2n vcm vcm qap qan PHI1D PHI1DB PHI2 PHI2B PHI2D PHI2DB VBN vddb vddd 0 preamp m=15

* ---- Bench-only DC paths (R4) -------------------------------------------------------
RDSP sump vsump 1G
RDSN sumn vsumn 1G
RDCM cmo vcmo 1G
VSUM vsum 0 dc {vcm}
* Offset servo: under mismatch OTA2 has an input offset of some mV; with both input pins
* at one DC level its open-loop gain put V2 on a rail (its gain read 29.1 to 62.9 dB in the
* model bench's ten samples at tt, 65.1 dB at nominal; OTA1 in its bench had V1P - V1N at
* 1.29 V), and every AC figure was read at that railed point.  In the modulator the loop
* holds V2 near VCM; here a DC-only servo does:
* SV = -(V2P - V2N), low-passed by a noiseless 1 GOhm into 1 F (a pole near 0.16 nHz,
* so every AC, noise and transient run sees SVF as a constant) sets the input pins'
* differential DC level: the summing nodes' paths (ESP, ESN) in the closed-loop runs, VOL
* (EOLP, EOLN) in the open-loop ones.  At the operating point V2P - V2N is then the
* offset over 1 + 1/A: some mV (printed as out_diff_mv, PHI2).  At nominal the offset is
* 0 and SVF stays 0.
BSV sv 0 V = -(v(v2p) - v(v2n))
RSV sv svf 1G noisy=0
CSV svf 0 1
ESP vsump vsum svf 0 0.5
ESN vsumn vsum svf 0 -0.5
* CMO's path: the switched-capacitor CMFB settles when its sense caps hold what the level
* caps are charged to, CMO - CM(out) = VBN - VCM; the path's source follows that rule plus
* the small offset dcm that the transient shows (switch charge), so that the operating
* point is well conditioned (the output CM moves ~1 V per mV of CMI: a fixed CMO value
* would not hold it).
BCMO vcmx 0 v = v(vbn) - {vcm} + (v(v2p) + v(v2n))/2
VDCM vcmo vcmx dc 0

.control
set num_threads=1
save v(sump) v(sumn) v(xinp) v(xinn) v(v2p) v(v2n) v(cmo) v(cmi) v(vbn) i(vdmp) i(vdmn) i(vcmp) i(vdda) v(topp) v(dbp) v(csbp)
* ---- A clocked transient of 16 cycles from the operating point ----------------------------
tran 0.5n 12.6u
* Ends of the last PHI1 (485 ns into cycle 15) and of the last PHI2 (95 ns into cycle 16).
meas tran x_s1p find v(sump) at=12.204u
meas tran x_s1n find v(sumn) at=12.204u
meas tran x_c1 find v(cmo) at=12.204u
meas tran x_s2p find v(sump) at=12.595u
meas tran x_s2n find v(sumn) at=12.595u
meas tran x_c2 find v(cmo) at=12.595u
meas tran x_o2 find v(v2p) at=12.595u
meas tran x_o2n find v(v2n) at=12.595u
meas tran x_o1 find v(v2p) at=12.204u
meas tran x_o1n find v(v2n) at=12.204u
meas tran x_b1 find v(vbn) at=12.204u
meas tran x_b2 find v(vbn) at=12.595u
let sum1 = (x_s1p + x_s1n)/2
let sum2 = (x_s2p + x_s2n)/2
let dcm1 = x_c1 - (x_o1 + x_o1n)/2 - (x_b1 - vcm)
let dcm2 = x_c2 - (x_o2 + x_o2n)/2 - (x_b2 - vcm)
let tran_out_cm_v = (x_o2 + x_o2n)/2
print tran_out_cm_v
set tp = $curplot
set s1 = "$&sum1"
set s2 = "$&sum2"
set c1 = "$&dcm1"
set c2 = "$&dcm2"
set vd = "$&vdd"

* Results live in a plot of their own ({$rp}); each analysis opens a new plot.
setplot new
set rp = $curplot
let res = vector(24)
* inv: how many of the four open-loop runs gave an inverted transfer (wrong polarity)
let inv = 0
let opv = vector(8)
let vdiff = 0
let tsw = vector(2)
foreach pass 0 1
  * pass 0: 1 GOhm paths; pass 1: 10 GOhm paths
  foreach ph 1 2
    * phase levels and the path sources
    if $ph = 1
      alter vp1 dc = $vd
      alter vp1b dc = 0
      alter vp1d dc = $vd
      alter vp1db dc = 0
      alter vp2 dc = 0
      alter vp2b dc = $vd
      alter vp2d dc = 0
      alter vp2db dc = $vd
      alter vsum dc = $s1
      set sx = $s1
      alter vdcm dc = $c1
    else
      alter vp1 dc = 0
      alter vp1b dc = $vd
      alter vp1d dc = 0
      alter vp1db dc = $vd
      alter vp2 dc = $vd
      alter vp2b dc = 0
      alter vp2d dc = $vd
      alter vp2db dc = 0
      alter vsum dc = $s2
      set sx = $s2
      alter vdcm dc = $c2
    end
    if $pass = 0
      op
      let {$rp}.opv[4*($ph - 1)] = (v(v2p) + v(v2n))/2
      let {$rp}.opv[4*($ph - 1) + 1] = v(cmi)
      let {$rp}.opv[4*($ph - 1) + 2] = (v(sump) + v(sumn))/2
      let {$rp}.opv[4*($ph - 1) + 3] = -i(vdda)
      let {$rp}.vdiff = v(v2p) - v(v2n)
    end
    * open loop: input pins driven, summing nodes left on Ci2
    alter vol dc = $sx
    alter rlp = 1T
    alter rln = 1T
    alter rop = 1m
    alter ron = 1m
    alter volp ac = 0.5
    alter voln ac = -0.5
    ac dec 20 1 1g
    let adm = (v(v2p) - v(v2n))/(v(xinp) - v(xinn))
    let adm_db = db(adm)
    let adm_re = real(adm)
    * signed gain (design review Q6): OUTP rises with INP - INN, so at 10 Hz, far below the
    * first pole, the transfer is in phase and its real part is positive. Only then are the
    * gain and the unity-gain frequency read; an inverted transfer leaves both unmeasured.
    meas ac x_re find adm_re at=10
    if x_re > 0
      meas ac x_gain find adm_db at=10
      meas ac x_ugb when adm_db=0 fall=1
    else
      let {$rp}.inv = {$rp}.inv + 1
      let x_gain = 0
      let x_ugb = 0
    end
    if $ph = 2
      * the paths' current is read on RDBP (DAC2) and scaled by Cs2's voltage (XCSP = XDP):
      * no probe element, which would break the symmetry that holds the differential
      * operating point
      let tswr = real(rdb*(v(sumn) - v(topp))/(v(dbp)*(1 + (v(topp) - v(csbp))/(v(topp) - v(dbp)))))
      meas ac x_tsw find tswr at=1e5
      let {$rp}.tsw[$pass] = x_tsw
    end
    let {$rp}.res[12*$pass + 6*($ph - 1) + 2] = x_gain
    let {$rp}.res[12*$pass + 6*($ph - 1) + 5] = x_ugb
    alter volp ac = 0
    alter voln ac = 0
    alter rlp = 1m
    alter rln = 1m
    alter rop = 1T
    alter ron = 1T
    * differential, voltage injection
    alter vdmp ac = 1
    alter vdmn ac = -1
    ac dec 20 1 1g
    let vdx = (v(xinp) - v(xinn))/2
    set dmv = $curplot
    alter vdmp ac = 0
    alter vdmn ac = 0
    * differential, current injection
    alter idmp ac = 1
    alter idmn ac = -1
    ac dec 20 1 1g
    let dmi = (i(vdmp) - i(vdmn))/2
    let tv = -({$dmv}.vdx + 1)/{$dmv}.vdx
    let ti = -dmi/(1 + dmi)
    let tdm = (tv*ti - 1)/(tv + ti + 2)
    let tdm_db = db(tdm)
    let tdm_ph = 180/pi*cph(tdm)
    meas ac x_fdm when tdm_db=0 fall=1
    meas ac x_pdm find tdm_ph when tdm_db=0 fall=1
    meas ac x_pdml find tdm_ph when tdm_db=0 fall=last
    let pmx = 180 + x_pdm
    if x_pdml < x_pdm
      let pmx = 180 + x_pdml
    end
    let {$rp}.res[12*$pass + 6*($ph - 1)] = pmx
    let {$rp}.res[12*$pass + 6*($ph - 1) + 3] = x_fdm
    alter idmp ac = 0
    alter idmn ac = 0
    * common mode, voltage injection
    alter vcmp ac = 1
    ac dec 20 1 1g
    let cvx = v(cmi)
    set cmv = $curplot
    alter vcmp ac = 0
    * common mode, current injection
    alter icmp ac = 1
    ac dec 20 1 1g
    let cmi_i = i(vcmp)
    let tv = -({$cmv}.cvx + 1)/{$cmv}.cvx
    let ti = -cmi_i/(1 + cmi_i)
    let tcm = (tv*ti - 1)/(tv + ti + 2)
    let tcm_db = db(tcm)
    let tcm_ph = 180/pi*cph(tcm)
    meas ac x_fcm when tcm_db=0 fall=1
    meas ac x_pcm find tcm_ph when tcm_db=0 fall=1
    meas ac x_pcml find tcm_ph when tcm_db=0 fall=last
    let pmx = 180 + x_pcm
    if x_pcml < x_pcm
      let pmx = 180 + x_pcml
    end
    let {$rp}.res[12*$pass + 6*($ph - 1) + 1] = pmx
    let {$rp}.res[12*$pass + 6*($ph - 1) + 4] = x_fcm
    alter icmp ac = 0
    * res[12 pass + 6 (ph - 1) + k]: k = 0 differential margin, 1 common-mode margin,
    * 2 gain, 3 and 4 their crossovers, 5 unity-gain frequency; opv[4 (ph - 1) + k]: k = 0
    * output CM, 1 CMI, 2 summing-node CM, 3 OTA current, at the operating point
  end
  alter rdsp = 10G
  alter rdsn = 10G
  alter rdcm = 10G
end
setplot $rp

* ---- Figures ---------------------------------------------------------------------------
let gain_db = res[8]
let ugb_mhz = res[11]/1e6
let pm_phi1_deg = res[0]
let cm_pm_phi1_deg = res[1]
let pm_phi2_deg = res[6]
let cm_pm_phi2_deg = res[7]
let pm_deg = pm_phi1_deg
if pm_phi2_deg < pm_deg
  let pm_deg = pm_phi2_deg
end
let cm_pm_deg = cm_pm_phi1_deg
if cm_pm_phi2_deg < cm_pm_deg
  let cm_pm_deg = cm_pm_phi2_deg
end
let fc_phi1_mhz = res[3]/1e6
let fc_phi2_mhz = res[9]/1e6
let fc_cm_phi1_mhz = res[4]/1e6
let fc_cm_phi2_mhz = res[10]/1e6
let out_cm_v = opv[4]
let cmfb_v = opv[5]
let sum_cm_v = opv[6]
let ota_ua = opv[7]*1e6
let out_diff_mv = vdiff*1e3
let out_cm_phi1_v = opv[0]
let cmfb_phi1_v = opv[1]
let d0 = abs(res[12] - res[0])
let d1 = abs(res[13] - res[1])
let d2 = abs(res[18] - res[6])
let d3 = abs(res[19] - res[7])
let dcpath_shift_deg = d0
if d1 > dcpath_shift_deg
  let dcpath_shift_deg = d1
end
if d2 > dcpath_shift_deg
  let dcpath_shift_deg = d2
end
if d3 > dcpath_shift_deg
  let dcpath_shift_deg = d3
end
let dcpath_shift_db = abs(res[20] - res[8])
let tsw_kohm = tsw[0]/1e3
* The gain and unity-gain figures exist only for a transfer in phase in all four runs.
if inv = 0
  print gain_db ugb_mhz dcpath_shift_db
else
  echo "no gain_db, ugb_mhz or dcpath_shift_db: the open-loop transfer is inverted at 10 Hz (OUTP falls as INP - INN rises) in $&inv of the four runs"
end
print pm_phi1_deg pm_phi2_deg cm_pm_phi1_deg cm_pm_phi2_deg pm_deg cm_pm_deg
print fc_phi1_mhz fc_phi2_mhz fc_cm_phi1_mhz fc_cm_phi2_mhz
print out_cm_v cmfb_v out_cm_phi1_v cmfb_phi1_v sum_cm_v ota_ua out_diff_mv
print dcpath_shift_deg
print tsw_kohm
.endc
.end
