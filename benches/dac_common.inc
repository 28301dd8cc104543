* dac_common.inc: the body that the DAC benches share (benches/dac1.sp, benches/dac2.sp):
* the array under test (the deck's subcircuit dacut, its array), each element driven through
* its own dacsw, the top plates through the integrator's PHI2 switches into virtual grounds,
* and the .control section that reads each element's charge by AC and prints the figures
* (the method is in benches/dac1.sp's header).  Switch sizes come from the deck's .params
* wtn wtp (top switches) and wen wep wesn wesp / wmn wmp wmsn wmsp (end / other elements).
* dacut's ports CITP CITN CIBP CIBN are the integrating capacitor's where the array holds it
* (the first DAC's array holds INT1's Ci1; the deck's .param hasci = 1): its top plates on the
* summing nodes, as in the int1 cell, its bottom plates on V1's nodes (v1p, v1n), held at VCM.
XDUT topp topn bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bp10 bp11 bp12 bp13 bp14 bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 bn10 bn11 bn12 bn13 bn14
+ sumn sump v1p v1n 0 dacut
.csparam hasci={hasci}

* Logic supply, the bits and the phases (PHI2 and PHI2D high, PHI1 and PHI1D low), each
* from {vdd} through the drivers' output resistance (estimate).
VDDD vddd_s 0 {vdd}
RDDD vddd_s vddd 0.5
VHI hi_s 0 {vdd}
RHI hi_s hi 100
VLO lo_s 0 0
RLO lo_s lo 100
* Input pins at VCM (their PHI1D switches are off).
VCMI vcmi_s 0 0.9
RCMI vcmi_s vcmi 50
* Top plates to the summing nodes: the integrator's PHI2 switches (low-VT gates, wtn / wtp).
XTSP topp sumn hi lo vddd 0 tgate_lvt wn={wtn} wp={wtp}
XTSN topn sump hi lo vddd 0 tgate_lvt wn={wtn} wp={wtp}
* Summing nodes: virtual grounds at VCM DC, 0 V AC.
VTP sumn 0 dc 0.9 ac 0
VTN sump 0 dc 0.9 ac 0
* V1's nodes (Ci1's bottom plates), at VCM from OTA1's output impedance (estimate 100 Ohm).
VV1P sv1p 0 dc 0.9 ac 0
RV1P sv1p v1p 100
VV1N sv1n 0 dc 0.9 ac 0
RV1N sv1n v1n 100
* Each element: its switches (T = 1, sized as in the integrator: wen..wesp for the two end
* elements, wmn..wmsp for the others), its own references at 1.4 V and 0.4 V, 50 Ohm each.
XSW0 hi lo hi hi vcmi vcmi vrp0 vrn0 bp0 bn0 vddd 0 dacsw wn={wen} wp={wep} wsn={wesn} wsp={wesp}
VBP0 srp0 0 dc 1.4 ac 0
RBP0 srp0 vrp0 50
VBN0 srn0 0 dc 0.4 ac 0
RBN0 srn0 vrn0 50
XSW1 hi lo hi hi vcmi vcmi vrp1 vrn1 bp1 bn1 vddd 0 dacsw wn={wmn} wp={wmp} wsn={wmsn} wsp={wmsp}
VBP1 srp1 0 dc 1.4 ac 0
RBP1 srp1 vrp1 50
VBN1 srn1 0 dc 0.4 ac 0
RBN1 srn1 vrn1 50
XSW2 hi lo hi hi vcmi vcmi vrp2 vrn2 bp2 bn2 vddd 0 dacsw wn={wmn} wp={wmp} wsn={wmsn} wsp={wmsp}
VBP2 srp2 0 dc 1.4 ac 0
RBP2 srp2 vrp2 50
VBN2 srn2 0 dc 0.4 ac 0
RBN2 srn2 vrn2 50
XSW3 hi lo hi hi vcmi vcmi vrp3 vrn3 bp3 bn3 vddd 0 dacsw wn={wmn} wp={wmp} wsn={wmsn} wsp={wmsp}
VBP3 srp3 0 dc 1.4 ac 0
RBP3 srp3 vrp3 50
VBN3 srn3 0 dc 0.4 ac 0
RBN3 srn3 vrn3 50
XSW4 hi lo hi hi vcmi vcmi vrp4 vrn4 bp4 bn4 vddd 0 dacsw wn={wmn} wp={wmp} wsn={wmsn} wsp={wmsp}
VBP4 srp4 0 dc 1.4 ac 0
RBP4 srp4 vrp4 50
VBN4 srn4 0 dc 0.4 ac 0
RBN4 srn4 vrn4 50
XSW5 hi lo hi hi vcmi vcmi vrp5 vrn5 bp5 bn5 vddd 0 dacsw wn={wmn} wp={wmp} wsn={wmsn} wsp={wmsp}
VBP5 srp5 0 dc 1.4 ac 0
RBP5 srp5 vrp5 50
VBN5 srn5 0 dc 0.4 ac 0
RBN5 srn5 vrn5 50
XSW6 hi lo hi hi vcmi vcmi vrp6 vrn6 bp6 bn6 vddd 0 dacsw wn={wmn} wp={wmp} wsn={wmsn} wsp={wmsp}
VBP6 srp6 0 dc 1.4 ac 0
RBP6 srp6 vrp6 50
VBN6 srn6 0 dc 0.4 ac 0
RBN6 srn6 vrn6 50
XSW7 hi lo hi hi vcmi vcmi vrp7 vrn7 bp7 bn7 vddd 0 dacsw wn={wmn} wp={wmp} wsn={wmsn} wsp={wmsp}
VBP7 srp7 0 dc 1.4 ac 0
RBP7 srp7 vrp7 50
VBN7 srn7 0 dc 0.4 ac 0
RBN7 srn7 vrn7 50
XSW8 hi lo hi hi vcmi vcmi vrp8 vrn8 bp8 bn8 vddd 0 dacsw wn={wmn} wp={wmp} wsn={wmsn} wsp={wmsp}
VBP8 srp8 0 dc 1.4 ac 0
RBP8 srp8 vrp8 50
VBN8 srn8 0 dc 0.4 ac 0
RBN8 srn8 vrn8 50
XSW9 hi lo hi hi vcmi vcmi vrp9 vrn9 bp9 bn9 vddd 0 dacsw wn={wmn} wp={wmp} wsn={wmsn} wsp={wmsp}
VBP9 srp9 0 dc 1.4 ac 0
RBP9 srp9 vrp9 50
VBN9 srn9 0 dc 0.4 ac 0
RBN9 srn9 vrn9 50
XSW10 hi lo hi hi vcmi vcmi vrp10 vrn10 bp10 bn10 vddd 0 dacsw wn={wmn} wp={wmp} wsn={wmsn} wsp={wmsp}
VBP10 srp10 0 dc 1.4 ac 0
RBP10 srp10 vrp10 50
VBN10 srn10 0 dc 0.4 ac 0
RBN10 srn10 vrn10 50
XSW11 hi lo hi hi vcmi vcmi vrp11 vrn11 bp11 bn11 vddd 0 dacsw wn={wmn} wp={wmp} wsn={wmsn} wsp={wmsp}
VBP11 srp11 0 dc 1.4 ac 0
RBP11 srp11 vrp11 50
VBN11 srn11 0 dc 0.4 ac 0
RBN11 srn11 vrn11 50
XSW12 hi lo hi hi vcmi vcmi vrp12 vrn12 bp12 bn12 vddd 0 dacsw wn={wmn} wp={wmp} wsn={wmsn} wsp={wmsp}
VBP12 srp12 0 dc 1.4 ac 0
RBP12 srp12 vrp12 50
VBN12 srn12 0 dc 0.4 ac 0
RBN12 srn12 vrn12 50
XSW13 hi lo hi hi vcmi vcmi vrp13 vrn13 bp13 bn13 vddd 0 dacsw wn={wmn} wp={wmp} wsn={wmsn} wsp={wmsp}
VBP13 srp13 0 dc 1.4 ac 0
RBP13 srp13 vrp13 50
VBN13 srn13 0 dc 0.4 ac 0
RBN13 srn13 vrn13 50
XSW14 hi lo hi hi vcmi vcmi vrp14 vrn14 bp14 bn14 vddd 0 dacsw wn={wen} wp={wep} wsn={wesn} wsp={wesp}
VBP14 srp14 0 dc 1.4 ac 0
RBP14 srp14 vrp14 50
VBN14 srn14 0 dc 0.4 ac 0
RBN14 srn14 vrn14 50

.control
let fm = 1e3
let cpp = vector(15)
let cnn = vector(15)
let cpn = vector(15)
let cnp = vector(15)
* Ci1's charges per volt (below)
let civ = vector(4)
let k = 0
foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  alter vbp$i acmag = 1
  ac lin 1 1k 1k
  let cpp[k] = imag(i(vtp)) / (2*pi*fm)
  let cpn[k] = imag(i(vtn)) / (2*pi*fm)
  alter vbp$i acmag = 0
  alter vbn$i acmag = 1
  ac lin 1 1k 1k
  let cnn[k] = imag(i(vtn)) / (2*pi*fm)
  let cnp[k] = imag(i(vtp)) / (2*pi*fm)
  alter vbn$i acmag = 0
  let k = k + 1
end
* The integrating capacitor (hasci = 1): V1P, then V1N, driven by 1 V AC; civ[0] = ci_pp is
* the charge per volt from V1P into the P summing node (sumn), civ[1] = ci_pn into the N one;
* civ[2] = ci_nn and civ[3] = ci_np from V1N.
if hasci > 0
  alter vv1p acmag = 1
  ac lin 1 1k 1k
  let civ[0] = imag(i(vtp)) / (2*pi*fm)
  let civ[1] = imag(i(vtn)) / (2*pi*fm)
  alter vv1p acmag = 0
  alter vv1n acmag = 1
  ac lin 1 1k 1k
  let civ[2] = imag(i(vtn)) / (2*pi*fm)
  let civ[3] = imag(i(vtp)) / (2*pi*fm)
  alter vv1n acmag = 0
end
* The table's levels and unit counts (the generated block above).
let ltab = vector(16)
let nu = vector(15)
let k = 0
foreach j 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let ltab[k] = lv$j
  let k = k + 1
end
let k = 0
foreach j 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let nu[k] = nc$j
  let k = k + 1
end
* Differential element weights and levels.
let cel = cpp + cnn - cpn - cnp
let ctot = mean(cel) * length(cel)
let lev = vector(16)
let cum = 0
let j = 0
while j < 16
  let lev[j] = (2*cum - ctot) / ctot
  if j < 15
    let cum = cum + cel[j]
  end
  let j = j + 1
end
let lerr = abs(lev - ltab)
let level_err_pct = vecmax(lerr) * 100
let perunit_p = cpp / nu
let perunit_n = cnn / nu
let umax = vecmax(perunit_p)
let umin = vecmin(perunit_p)
if vecmax(perunit_n) > umax
  let umax = vecmax(perunit_n)
end
if vecmin(perunit_n) < umin
  let umin = vecmin(perunit_n)
end
let unit_ff = (mean(perunit_p) + mean(perunit_n)) / 2 * 1e15
let cin_spread_pct = (umax - umin) / (unit_ff * 1e-15) * 100
let ctot_p_pf = mean(cpp) * 15 * 1e12
let ctot_n_pf = mean(cnn) * 15 * 1e12
* Each differential weight off its share of the total, n_i / N (design review R3).
let nsum = mean(nu) * length(nu)
let nonp = abs(cel - nu * (ctot / nsum))
let nonprop_max_ff = vecmax(nonp) * 1e15
let xcouple_max_ff = vecmax(abs(cpn)) * 1e15
if vecmax(abs(cnp)) * 1e15 > xcouple_max_ff
  let xcouple_max_ff = vecmax(abs(cnp)) * 1e15
end
print lev ltab
print level_err_pct
print cin_spread_pct
print unit_ff
print ctot_p_pf
print ctot_n_pf
print xcouple_max_ff
print nonprop_max_ff
* The integrating capacitor (hasci = 1, its AC runs above): Ci1's differential value a side is
* (ci_pp + ci_nn - ci_pn - ci_np) / 2, as the elements' c_i hold both sides; ci1_pf is that
* value, ci1_p_pf and ci1_n_pf the sides' own, ctot_ci1_ratio = (sum c_i / 2) / ci1 (the
* table's 1/2: INT1's coefficient as the drawn capacitors give it).
if hasci > 0
  let ci1 = (civ[0] + civ[2] - civ[1] - civ[3]) / 2
  let ci1_pf = ci1 * 1e12
  let ci1_p_pf = civ[0] * 1e12
  let ci1_n_pf = civ[2] * 1e12
  let ctot_ci1_ratio = ctot / 2 / ci1
  print ci1_pf ci1_p_pf ci1_n_pf ctot_ci1_ratio
end
* Each element's differential weight c_i in fF (the loop model's DAC levels).
let cel_ff = cel * 1e15
let k = 0
foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let cel{$i}_ff = cel_ff[k]
  print cel{$i}_ff
  let k = k + 1
end
.endc
.end
