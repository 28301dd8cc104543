* int2: second integrator of ADAMOD (parent; decks .include it after ip/dacsw.sp and ip/tgate.sp).
* Ports: V1P V1N VINP VINN VCM VREFP VREFN T0..T14 PHI1 PHI1B PHI1D PHI1DB PHI2 PHI2B PHI2D PHI2DB V2P V2N VBN VBP VBNC VBPC VDDA VDDD VSS
* Delaying SC integrator (architecture, section Signal flow): the DAC2 array samples X on
* its bottom plates in PHI1D (merged sampling), Cs2 samples V1 the same way, and in PHI2
* both tops join OTA2's summing nodes while DAC2's bottoms take VREFP/VREFN by bit and Cs2's
* bottoms go to VCM.  With Ci2 = Cs2 = C_tot2 (k = 0.5):
*   V2[n+1] = V2[n] + 2k (X[n] + V1[n] - Y[n]),  V2 = V2P - V2N.
.subckt int2 V1P V1N VINP VINN VCM VREFP VREFN T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 PHI1 PHI1B PHI1D PHI1DB PHI2 PHI2B PHI2D PHI2DB V2P V2N VBN VBP VBNC VBPC VDDA VDDD VSS
* DAC2: C_tot2 = 0.51 pF per side of 1.2 um unit MIMs (generated from the level table).
XDAC TOPP TOPN BP0 BP1 BP2 BP3 BP4 BP5 BP6 BP7 BP8 BP9 BP10 BP11 BP12 BP13 BP14 BN0 BN1 BN2 BN3 BN4 BN5 BN6 BN7 BN8 BN9 BN10 BN11 BN12 BN13 BN14 VSS dac2_array
* Element switches at the smallest size, 0.42/0.84: the largest element is 27 units,
* 98 fF (115 fF at cap high).  References through standard-VT gates (at most 8.3 kOhm at
* ss, 1.71 V, 0 C: 1 ns); input sampling through low-VT gates (at most 22 kOhm at ss_cold
* from 0.3 to 1.5 V: 2.6 ns), within some 370 ns of each phase.
XSW0 T0 PHI1D PHI1DB PHI2D VINP VINN VREFP VREFN BP0 BN0 VDDD VSS dacsw wn=0.42 wp=0.84 wsn=0.42 wsp=0.84
XSW1 T1 PHI1D PHI1DB PHI2D VINP VINN VREFP VREFN BP1 BN1 VDDD VSS dacsw wn=0.42 wp=0.84 wsn=0.42 wsp=0.84
XSW2 T2 PHI1D PHI1DB PHI2D VINP VINN VREFP VREFN BP2 BN2 VDDD VSS dacsw wn=0.42 wp=0.84 wsn=0.42 wsp=0.84
XSW3 T3 PHI1D PHI1DB PHI2D VINP VINN VREFP VREFN BP3 BN3 VDDD VSS dacsw wn=0.42 wp=0.84 wsn=0.42 wsp=0.84
XSW4 T4 PHI1D PHI1DB PHI2D VINP VINN VREFP VREFN BP4 BN4 VDDD VSS dacsw wn=0.42 wp=0.84 wsn=0.42 wsp=0.84
XSW5 T5 PHI1D PHI1DB PHI2D VINP VINN VREFP VREFN BP5 BN5 VDDD VSS dacsw wn=0.42 wp=0.84 wsn=0.42 wsp=0.84
XSW6 T6 PHI1D PHI1DB PHI2D VINP VINN VREFP VREFN BP6 BN6 VDDD VSS dacsw wn=0.42 wp=0.84 wsn=0.42 wsp=0.84
XSW7 T7 PHI1D PHI1DB PHI2D VINP VINN VREFP VREFN BP7 BN7 VDDD VSS dacsw wn=0.42 wp=0.84 wsn=0.42 wsp=0.84
XSW8 T8 PHI1D PHI1DB PHI2D VINP VINN VREFP VREFN BP8 BN8 VDDD VSS dacsw wn=0.42 wp=0.84 wsn=0.42 wsp=0.84
XSW9 T9 PHI1D PHI1DB PHI2D VINP VINN VREFP VREFN BP9 BN9 VDDD VSS dacsw wn=0.42 wp=0.84 wsn=0.42 wsp=0.84
XSW10 T10 PHI1D PHI1DB PHI2D VINP VINN VREFP VREFN BP10 BN10 VDDD VSS dacsw wn=0.42 wp=0.84 wsn=0.42 wsp=0.84
XSW11 T11 PHI1D PHI1DB PHI2D VINP VINN VREFP VREFN BP11 BN11 VDDD VSS dacsw wn=0.42 wp=0.84 wsn=0.42 wsp=0.84
XSW12 T12 PHI1D PHI1DB PHI2D VINP VINN VREFP VREFN BP12 BN12 VDDD VSS dacsw wn=0.42 wp=0.84 wsn=0.42 wsp=0.84
XSW13 T13 PHI1D PHI1DB PHI2D VINP VINN VREFP VREFN BP13 BN13 VDDD VSS dacsw wn=0.42 wp=0.84 wsn=0.42 wsp=0.84
XSW14 T14 PHI1D PHI1DB PHI2D VINP VINN VREFP VREFN BP14 BN14 VDDD VSS dacsw wn=0.42 wp=0.84 wsn=0.42 wsp=0.84
* Cs2 = C_tot2: DAC2's unit cell, 139 in parallel (m copies share one mismatch draw,
* which only moves a loop coefficient, not the levels).
XCSP TOPP CSBP sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 mult=139 m=139
XCSN TOPN CSBN sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 mult=139 m=139
* Cs2's bottom plates: to V1 in PHI1D (V1 swings across VCM), to VCM in PHI2D; both
* are mid-rail nodes, so low-VT 2/4 gates: at most 3.8 kOhm at ss_cold, 2.2 ns against
* Cs2 (0.59 pF at cap high).  They open after the top plates (delayed phases).
XS1P CSBP V1P PHI1D PHI1DB VDDD VSS tgate_lvt wn=2 wp=4
XS1N CSBN V1N PHI1D PHI1DB VDDD VSS tgate_lvt wn=2 wp=4
XS2P CSBP VCM PHI2D PHI2DB VDDD VSS tgate_lvt wn=2 wp=4
XS2N CSBN VCM PHI2D PHI2DB VDDD VSS tgate_lvt wn=2 wp=4
* Top plates of DAC2 and Cs2 together (about 1 pF, 1.2 pF at cap high): VCM in PHI1,
* summing nodes in PHI2, both at VCM.  Low-VT 4/8: at most 1.7 kOhm at ss_cold, 2 ns, and
* a pole near 80 MHz inside OTA2's PHI2 loop.  The PHI1 pair opens at VCM, so its charge
* is signal-independent and common mode.
XTVP TOPP VCM PHI1 PHI1B VDDD VSS tgate_lvt wn=4 wp=8
XTVN TOPN VCM PHI1 PHI1B VDDD VSS tgate_lvt wn=4 wp=8
XTSP TOPP SUMN PHI2 PHI2B VDDD VSS tgate_lvt wn=4 wp=8
XTSN TOPN SUMP PHI2 PHI2B VDDD VSS tgate_lvt wn=4 wp=8
* Ci2 = C_tot2 / (2k) = C_tot2: DAC2's unit cell (1.2 x 1.2 um), 139 in parallel, like Cs2
* (design review Q4): one 15.8 um plate against 1.2 um cells gave C_tot2 / Ci2 = 1.13 at cap
* high and 0.87 at cap low, scaling V2 against a fixed ladder; units of one cell keep the
* count ratio 139 / 139 at every cap corner.
XCIP V2P SUMN sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 mult=139 m=139
XCIN V2N SUMP sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 mult=139 m=139
XOTA SUMP SUMN V2P V2N VCM PHI1 PHI1B PHI2 PHI2B VBN VBP VBNC VBPC CMFB CMFB VDDA VSS ota2
* Estimated wire loads (not extracted): summing nodes about 100 um, V2 to the 15 comparators
* about 500 um.
CWSP SUMP VSS 10f
CWSN SUMN VSS 10f
CWVP V2P VSS 50f
CWVN V2N VSS 50f
.ends int2
