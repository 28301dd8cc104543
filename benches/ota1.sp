ADAMOD ota1 bench: OTA1 closed as in INT1, open-loop gain, loop gains in both phases, input noise
* OTA1 with the loads of the first integrator (INT1) and of INT2's sampling capacitor, the
* switches as transistors held on or off by DC phase levels:
*   PHI2 (integrating): Ci1 (278 units, 8 pF per side) from V1 to the summing node and DAC1
*        (139 units, 4 pF per side) joined to the summing node by its top-plate switch, both
*        in the drawn first-DAC array (dac1_array, simulated from its extracted layout with
*        its top-plate and bottom-plate wiring, design review S3); OTA1's output sees Ci1 in
*        series with the summing node and its own CMFB sense caps.
*   PHI1 (sampling): DAC1 top plates at VCM (off the summing node, feedback ~1); OTA1
*        drives Cs2 of INT2 (0.5 pF, bottom-plate switch closed, top plate at VCM) and its
*        CMFB caps (sense and level caps both on the outputs).
* Loop gains are read with Tian's probe (voltage and current injection at one break,
* combined as T = (Tv Ti - 1) / (Tv + Ti + 2)): the differential loop is broken between
* each summing node and OTA1's input pin (driven with opposite signs on the two sides),
* the common-mode feedback loop between CMO and CMI (the two ports the parent ties).
* The switches are those of the int1 and int2 cells: DAC1's top plates reach VCM (PHI1) and
* the summing node (PHI2) through 8/16 um low-threshold gates (tgate_lvt, XTVP/XTVN,
* XTSP/XTSN); Cs2's bottom plate reaches V1 (PHI1D) and VCM (PHI2D) through 2/4 um ones
* (XS1P/XS1N, XS2P/XS2N) and its top plate VCM through 4/8 um ones. tsw_kohm is the top-plate
* switch's resistance at the PHI2 operating point (0.18 to 0.70 kOhm): its pole lies far
* above the crossover, so DAC1 loads the summing node through the whole loop.
* Polarity (design review Q6): OUTP must rise with INP - INN. Each open-loop run first
* reads the real part of the transfer at 10 Hz, far below the first pole; only if it is
* positive are the gain and the unity-gain frequency read. An inverted OTA (its input
* drains crossed: tests/faults/ota1_crossed_drains.patch) prints no gain_db, ugb_mhz or
* dcpath_shift_db, so the rows ota1_gain and ota1_ugb have no figure and fail.
* Noise (design review Q3): OTA1 open loop at the PHI2 operating point, .noise from 20 Hz
* to 20 kHz referred to its differential input; ngspice has no periodic noise analysis, so
* noise_uvrms is an estimate (the held integrating phase). A bench-only res_high_po
* against an ideal resistor of the same value shows that the kit's poly resistors make
* thermal noise in .noise (noise_res_ratio 1); every transistor of OTA1 and the bias
* shows its own share in the noise plot (the figures below print the main ones).
* DC paths (design review R4): the summing nodes and CMO see only capacitors in the AC
* phases. Each gets a bench-only 1 GOhm path to a source whose value is what a clocked
* transient of this deck (16 cycles, ideal phases) settles to at the end of that phase.
* The transient starts from an operating point with the same paths (CMO at VCL - VCM plus
* the output CM, VCL being OTA1's CMFB level; summing nodes at VCM); 1 GOhm against
* >= 0.3 pF is >= 0.3 ms, so the paths do not steer it.
* Figures:
*   gain_db, ugb_mhz  OTA1's open-loop transfer (output pins over input pins,
*                     differential) with the PHI2 load: gain at 10 Hz, 0 dB frequency
*                     (the first falling crossing, the lowest)
*   pm_phi1_deg, pm_phi2_deg, cm_pm_phi1_deg, cm_pm_phi2_deg, and fc_*_mhz crossovers
*                     (each margin the worse of the loop gain's first and last 0 dB
*                     crossings; fc the first)
*   pm_deg = min of the differential ones, cm_pm_deg = min of the common-mode ones
*   tsw_kohm          resistance of DAC1's top-plate switch (XTSP) at the PHI2 operating
*                     point (real part at 100 kHz, the path's current read on RDBP)
*   out_cm_v, cmfb_v  output common mode and CMI at the PHI2 operating point
*   out_cm_phi1_v, cmfb_phi1_v  the same in PHI1; sum_cm_v summing-node level (PHI2)
*   ota_ua            OTA1's supply current (PHI2 operating point)
*   dcpath_shift_deg, dcpath_shift_db  largest |change| of the four margins and of
*                     gain_db when every DC path is made 10 GOhm
*   gain_db, ugb_mhz and dcpath_shift_db are printed only for a transfer in phase at 10 Hz
*   noise_uvrms       OTA1's input-referred noise in 20 Hz-20 kHz, uVrms (.noise estimate)
*   noise_white_nv    the same noise's white floor, nV/sqrt(Hz): its rms over 1-2 MHz over
*                     sqrt(1 MHz) (.noise estimate; the loop model folds it into the band)
*   noise_pair_uvrms, noise_src_uvrms, noise_sink_uvrms, noise_ncas_uvrms, noise_pcas_uvrms
*                     the shares of one device of each side (input pair XM1, PMOS source
*                     XM3, NMOS sink XM9, NMOS and PMOS cascodes XM7, XM5), uVrms
*   noise_res_ratio   noise power of a res_high_po over that of an ideal resistor of its
*                     value (noise_res_kohm), 1 kHz-2 kHz: 1 when the kit's poly makes noise
* Last run: `signoff sim signoff/adamod.toml ota1 --corner tt,ss_cold,ff_hot -j 2`
* (2026-12-24, commit 65d8736), OTA1 and the bias as schematics, the first DAC's array with
* Ci1 extracted from its layout (design review S3 and its minor items), 1.0 CPU-minute;
* tt / ss_cold / ff_hot, with the figures of the same command on commit 272d60e (single
* plates, no wiring) in brackets:
*   gain_db 75.44 / 77.41 / 71.74 (the same), ugb_mhz 15.95 / 16.52 / 15.91 (24.82 / 26.10 /
*   25.21)
*   pm_deg 85.78 / 82.20 / 84.78 (83.07 / 76.72 / 82.70; pm_phi1_deg), pm_phi2_deg 89.46 /
*   94.32 / 88.67 (89.79 / 96.95 / 88.59)
*   cm_pm_deg 85.16 / 79.71 / 86.06 (80.45 / 78.84 / 80.96), fc_phi1_mhz 19.7 / 23.4 / 17.9
*   (39.9 / 48.6 / 34.9), fc_phi2_mhz 9.25 / 9.67 / 9.08 (14.5 / 15.2 / 14.6)
*   out_cm_v 0.901 / 0.879 / 0.923, out_cm_phi1_v 0.898 / 0.877 / 0.920, ota_ua 78.1 / 72.2
*   / 89.4 (the same)
*   tsw_kohm 0.295 / 0.751 / 0.202 (0.274 / 0.704 / 0.184; RDBP's current leaves out the
*   top-plate wiring's own current to VSS, so the figure now reads somewhat high)
*   noise_uvrms 4.49 / 3.88 / 5.31 (4.47 / 3.86 / 5.28), noise_white_nv 14.17 / 11.97 /
*   16.92 (the same)
*   dcpath_shift_deg 0.25 / 1.00 / 0.09 (0.28 / 0.31 / 0.24), dcpath_shift_db 0.049 /
*   0.057 / 0.012 (0.048 / 0.055 / 0.012)
* The unity-gain frequency and the crossovers fall by about a third because V1 now carries
* Ci1's bottom-plate wiring: in the extracted array CIBP has 0.73 pF to VSS, 0.24 pF to the
* substrate and 0.16 pF to CIBN (the two trunks run side by side), about 1.7 pF a side in
* all with its 0.51 pF of stub coupling to its own top plate; the summing node gains CITP's
* and TOPP's 0.26 pF each to VSS.  The margins rise.
* Under mismatch, `signoff sim signoff/adamod.toml ota1 --corner tt --samples 30 -j 2`
* (2026-12-24, commit 6f5ca63, the drawn array extracted, 7.1 CPU-minutes): gain_db 71.4 to
* 78.8, ugb_mhz 11.8 to 20.8, pm_deg 84.1 to 86.3, cm_pm_deg 84.1 to 87.2, noise_uvrms 3.93
* to 5.12, out_diff_mv within +/-1.6.  The same command on 2026-12-23 (with the offset
* servo, the single-plate load of that date): gain_db 71.4 to 78.9, ugb_mhz 18.3 to 32.4, pm_deg
* 80.0 to 84.3, noise_uvrms 3.92 to 5.09, out_diff_mv within +/-1.8.
.include ../ip/tgate.sp
.param vcm=0.9 vrefp=1.4 vrefn=0.4
.csparam vdd={vdd}
.csparam vcm={vcm}
* rdb: the DAC1 bottom plates' path (below); .csparam for tsw_kohm
.param rdb=130
.csparam rdb={rdb}
* Supplies: the OTA on its own pin, the bias and the switches on others.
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

* ---- OTA1 and its probes ------------------------------------------------------------
XOTA xinp xinn v1p v1n vcm PHI1 PHI1B PHI2 PHI2B VBN VBP VBNC VBPC cmo cmi vdda 0 ota1
* Differential probe: return side = summing node, forward side = OTA input pin.
VDMP sump xinpa dc 0 ac 0
VDMN sumn xinna dc 0 ac 0
IDMP 0 xinp dc 0 ac 0
IDMN 0 xinn dc 0 ac 0
* Loop switch: RLP, RLN close the loop (1 mOhm); for the open-loop run they open (1 TOhm)
* and ROP, RON drive the input pins from VOL at the summing-node level instead, while the
* summing nodes stay on Ci1 with their own capacitors, so the output keeps its PHI2 load.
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

* ---- INT1 around it (as in the int1 cell) ---------------------------------------------
* The drawn array of the int1 cell: DAC1 (TOPP, TOPN, 15 elements a side) and Ci1 (its top
* plates CITP = SUMN, CITN = SUMP; its bottom plates CIBP = V1P, CIBN = V1N: V1P = OUTP
* closes on INN), its dummies and shields on ground.  Until 2026-12-24 this bench loaded
* OTA1 with single plates (Ci1 one 63.1 um MIM, DAC1 one 44.57 um MIM a side, no wiring).
* DAC1's bottom plates reach the references (PHI2) through 15 element switches of about
* 2 kOhm in parallel: every element's plates of a side on one node (dbp, dbn), 130 Ohm to a
* source at VCM (the plates' DC level does not enter the AC). At the input, near VCM, in PHI1
* the switches are far weaker, but then the top plates are off the summing node.
XARR topp topn dbp dbp dbp dbp dbp dbp dbp dbp dbp dbp dbp dbp dbp dbp dbp
+ dbn dbn dbn dbn dbn dbn dbn dbn dbn dbn dbn dbn dbn dbn dbn
+ sumn sump v1p v1n 0 dac1_array
RDBP dbp vcm {rdb}
RDBN dbn vcm {rdb}
XTVP topp vcm PHI1 PHI1B vddd 0 tgate_lvt wn=8 wp=16
XTVN topn vcm PHI1 PHI1B vddd 0 tgate_lvt wn=8 wp=16
XTSP topp sumn PHI2 PHI2B vddd 0 tgate_lvt wn=8 wp=16
XTSN topn sump PHI2 PHI2B vddd 0 tgate_lvt wn=8 wp=16
* INT1's estimated wire loads (not extracted).
CWSP sump 0 10f
CWSN sumn 0 10f
CWVP v1p 0 30f
CWVN v1n 0 30f

* ---- INT2's sampling capacitor Cs2 on V1 (as in the int2 cell) -------------------------
* 0.507 pF per side; bottom plate to V1 in PHI1D, to VCM in PHI2D; top plate to VCM in
* PHI1 and to OTA2's summing node (a virtual ground at VCM here) in PHI2.
XC2P c2tp c2bp sky130_fd_pr__cap_mim_m3_1 w=15.77 l=15.77 mult=1
XC2N c2tn c2bn sky130_fd_pr__cap_mim_m3_1 w=15.77 l=15.77 mult=1
XS1P c2bp v1p PHI1D PHI1DB vddd 0 tgate_lvt wn=2 wp=4
XS1N c2bn v1n PHI1D PHI1DB vddd 0 tgate_lvt wn=2 wp=4
XS2P c2bp vcm PHI2D PHI2DB vddd 0 tgate_lvt wn=2 wp=4
XS2N c2bn vcm PHI2D PHI2DB vddd 0 tgate_lvt wn=2 wp=4
XT2VP c2tp vcm PHI1 PHI1B vddd 0 tgate_lvt wn=4 wp=8
XT2VN c2tn vcm PHI1 PHI1B vddd 0 tgate_lvt wn=4 wp=8
XT2SP c2tp vcm PHI2 PHI2B vddd 0 tgate_lvt wn=4 wp=8
XT2SN c2tn vcm PHI2 PHI2B vddd 0 tgate_lvt wn=4 wp=8

* ---- Bench-only noise check: a poly resistor against an ideal one (see .control) ------
IRT 0 rtp dc 1u
XRT rtp 0 0 sky130_fd_pr__res_high_po w=1 l=100
IRI 0 rti dc 1u
RRI rti 0 22k

* ---- Bench-only DC paths (R4) -------------------------------------------------------
RDSP sump vsump 1G
RDSN sumn vsumn 1G
RDCM cmo vcmo 1G
VSUM vsum 0 dc {vcm}
* Offset servo: under mismatch OTA1 has an input offset of some mV; with both input pins
* at one DC level its open-loop gain put V1 on a rail (V1P - V1N 1.29 V in one
* sample of a 30-sample run at tt), and every AC and noise figure was read at that railed
* point.  In the modulator the loop holds V1 near VCM; here a DC-only servo does:
* SV = -(V1P - V1N), low-passed by a noiseless 1 GOhm into 1 F (a pole near 0.16 nHz,
* so every AC, noise and transient run sees SVF as a constant) sets the input pins'
* differential DC level: the summing nodes' paths (ESP, ESN) in the closed-loop runs, VOL
* (EOLP, EOLN) in the open-loop ones.  At the operating point V1P - V1N is then the
* offset over 1 + 1/A: some mV (printed as out_diff_mv, PHI2).  At nominal the offset is
* 0 and SVF stays 0.
BSV sv 0 V = -(v(v1p) - v(v1n))
RSV sv svf 1G noisy=0
CSV svf 0 1
ESP vsump vsum svf 0 0.5
ESN vsumn vsum svf 0 -0.5
* CMO's path: the switched-capacitor CMFB settles when its sense caps hold what the level
* caps are charged to, CMO - CM(out) = VCL - VCM (VCL: OTA1's CMFB level, the node of its
* sinks' replica, read inside the cell); the path's source follows that rule plus
* the small offset dcm that the transient shows (switch charge), so that the operating
* point is well conditioned (the output CM moves ~1 V per mV of CMI: a fixed CMO value
* would not hold it).
BCMO vcmx 0 v = v(xota.vcl) - {vcm} + (v(v1p) + v(v1n))/2
VDCM vcmo vcmx dc 0

.control
set num_threads=1
save v(sump) v(sumn) v(xinp) v(xinn) v(v1p) v(v1n) v(cmo) v(cmi) v(vbn) v(xota.vcl) i(vdmp) i(vdmn) i(vcmp) i(vdda) v(topp) v(dbp)
* ---- A clocked transient of 16 cycles from the operating point ----------------------------
tran 0.5n 12.6u
* Ends of the last PHI1 (485 ns into cycle 15) and of the last PHI2 (95 ns into cycle 16).
meas tran x_s1p find v(sump) at=12.204u
meas tran x_s1n find v(sumn) at=12.204u
meas tran x_c1 find v(cmo) at=12.204u
meas tran x_s2p find v(sump) at=12.595u
meas tran x_s2n find v(sumn) at=12.595u
meas tran x_c2 find v(cmo) at=12.595u
meas tran x_o2 find v(v1p) at=12.595u
meas tran x_o2n find v(v1n) at=12.595u
meas tran x_o1 find v(v1p) at=12.204u
meas tran x_o1n find v(v1n) at=12.204u
meas tran x_b1 find v(xota.vcl) at=12.204u
meas tran x_b2 find v(xota.vcl) at=12.595u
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
* nz: in-band input noise, total and by device; nres: poly and ideal resistor noise, R
let nz = vector(6)
let nres = vector(3)
let nwhite = 0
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
      let {$rp}.opv[4*($ph - 1)] = (v(v1p) + v(v1n))/2
      let {$rp}.opv[4*($ph - 1) + 1] = v(cmi)
      let {$rp}.opv[4*($ph - 1) + 2] = (v(sump) + v(sumn))/2
      let {$rp}.opv[4*($ph - 1) + 3] = -i(vdda)
      let {$rp}.vdiff = v(v1p) - v(v1n)
    end
    * open loop: input pins driven, summing nodes left on Ci1
    alter vol dc = $sx
    alter rlp = 1T
    alter rln = 1T
    alter rop = 1m
    alter ron = 1m
    alter volp ac = 0.5
    alter voln ac = -0.5
    ac dec 20 1 1g
    let adm = (v(v1p) - v(v1n))/(v(xinp) - v(xinn))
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
      * the DAC path's current is read on RDBP: no probe element, which would break the
      * symmetry that holds the differential operating point
      let tswr = real(rdb*(v(sumn) - v(topp))/v(dbp))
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

* ---- In-band input-referred noise (design review Q3) -----------------------------------
* OTA1 open loop at the PHI2 operating point (phase levels and path sources as left by the
* last run above, 1 GOhm paths), its input pins driven from VOL: VOLP alone drives the
* differential input, so the noise referred to it is OTA1's differential input noise. ngspice
* has no periodic noise analysis, so this .noise of the held PHI2 state is an estimate of the
* noise OTA1 adds at the modulator's input (the DAC top plates reset to VCM, no correlated
* double sampling: a factor of about 1). The default solver: KLU breaks .noise.
* the noise vectors exist only with every vector saved
save all
alter rdsp = 1G
alter rdsn = 1G
alter rdcm = 1G
alter vol dc = $s2
alter rlp = 1T
alter rln = 1T
alter rop = 1m
alter ron = 1m
noise v(v1p,v1n) volp dec 20 20 20k 1
* the current plot is now the one of the integrated noise
let {$rp}.nz[0] = inoise_total
* each device's share, uVrms in the band: the devices of one side (the other side is equal)
let {$rp}.nz[1] = inoise_total.m.xota.xm1.msky130_fd_pr__nfet_01v8_lvt
let {$rp}.nz[2] = inoise_total.m.xota.xm9.msky130_fd_pr__nfet_01v8
let {$rp}.nz[3] = inoise_total.m.xota.xm3.msky130_fd_pr__pfet_01v8
let {$rp}.nz[4] = inoise_total.m.xota.xm7.msky130_fd_pr__nfet_01v8
let {$rp}.nz[5] = inoise_total.m.xota.xm5.msky130_fd_pr__pfet_01v8
* The white floor of the same input-referred noise: its rms over 1-2 MHz over sqrt(1 MHz),
* the density that sampling folds into the band (the loop model's folded term).
setplot $rp
noise v(v1p,v1n) volp lin 11 1meg 2meg 1
let {$rp}.nwhite = inoise_total / sqrt(1e6)
* Do the kit's poly resistors make noise in .noise? A res_high_po of the bias core's size
* (XRT, bench-only, fed by a noiseless 1 uA source) against an ideal resistor of the same
* value (RRI): noise_res_ratio, the ratio of their noise powers, is 1 if they do, 0 if not.
setplot $rp
op
let rpoly = v(rtp)/1u
set rpv = "$&rpoly"
alter rri = $rpv
noise v(rtp, rti) volp lin 10 1k 2k 1
let {$rp}.nres[0] = onoise_total_r.xrt.rbody^2 + onoise_total_r.xrt.rhead^2
let {$rp}.nres[1] = onoise_total_rri^2
let {$rp}.nres[2] = $rpv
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
let noise_uvrms = nz[0]*1e6
let noise_pair_uvrms = nz[1]*1e6
let noise_sink_uvrms = nz[2]*1e6
let noise_src_uvrms = nz[3]*1e6
let noise_ncas_uvrms = nz[4]*1e6
let noise_pcas_uvrms = nz[5]*1e6
let noise_res_ratio = nres[0]/nres[1]
let noise_res_kohm = nres[2]/1e3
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
let noise_white_nv = nwhite*1e9
print noise_white_nv
print noise_uvrms noise_pair_uvrms noise_sink_uvrms noise_src_uvrms noise_ncas_uvrms noise_pcas_uvrms
print noise_res_ratio noise_res_kohm
.endc
.end
