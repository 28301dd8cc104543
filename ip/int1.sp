* int1: first integrator of ADAMOD (parent; decks .include it after ip/dacsw.sp and ip/tgate.sp).
* Ports: VINP VINN VCM VREFP VREFN T0..T14 PHI1 PHI1B PHI1D PHI1DB PHI2 PHI2B PHI2D PHI2DB V1P V1N VBN VBP VBNC VBPC VDDA VDDD VSS
* Delaying SC integrator with merged sampling (architecture, sections Signal flow and
* Levels; design review R1, R2): in PHI1 the DAC1 array's top plates sit at VCM and its
* bottom plates sample VINP/VINN (PHI1D, bottom-plate sampling: the top switch opens first);
* in PHI2 the top plates join OTA1's summing nodes and each element's bottom plates go to
* VREFP or VREFN by its bit (PHI2D).  Charge per cycle C_tot (X - Y FS), so with
* Ci1 = 2 C_tot1:  V1[n+1] = V1[n] + (X[n] - Y[n]) / 2, with V1 = V1P - V1N.
* Polarity: the P array feeds OTA1's INN, and Ci1 closes INN to OUTP = V1P.
.subckt int1 VINP VINN VCM VREFP VREFN T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 PHI1 PHI1B PHI1D PHI1DB PHI2 PHI2B PHI2D PHI2DB V1P V1N VBN VBP VBNC VBPC VDDA VDDD VSS
* DAC1 and Ci1 in one drawn array (dac1_array, generated from the level table; layout
* layout/dac1_array.tcl; design review S3): DAC1, C_tot1 = 4.0 pF per side, N unit MIMs;
* Ci1 = 2 C_tot1 = 8.0 pF per side, 2N = 278 units of the same 3.65 x 3.65 um cell, one
* instance a unit, placed common-centroid with DAC1's elements inside the dummy ring.  Ci1's
* MIM top plate is on the summing node (CITP = SUMN, CITN = SUMP) and its bottom plate on V1
* (CIBP = V1P, CIBN = V1N): the summing node sees only top plates, on m4 between VSS
* shields, and the bottom-plate wiring loads OTA1's output.  Each Ci1 unit has the elements'
* bottom-plate stub, so the strap's coupling (about 1.8 fF a unit, extracted) is in C_tot1
* and Ci1 alike and the coefficient C_tot1 / Ci1 = 139 / 278 holds on the extracted array;
* the MIM's edge term moves both alike over the cap corners (design review Q4).  With Ci1 a
* schematic (278 cells with m, one mismatch draw) beside the extracted DAC, int1_step read
* the coefficient 6.6 % high at tt (docs/failures.md).
XDAC TOPP TOPN BP0 BP1 BP2 BP3 BP4 BP5 BP6 BP7 BP8 BP9 BP10 BP11 BP12 BP13 BP14 BN0 BN1 BN2 BN3 BN4 BN5 BN6 BN7 BN8 BN9 BN10 BN11 BN12 BN13 BN14
+ SUMN SUMP V1P V1N VSS dac1_array
* Element switches: references through standard-VT 1/2 gates (at most 3.3 kOhm at
* ss_cold: 3 ns against the largest element, 0.91 pF at cap high); input sampling through
* low-VT gates sized with the element, 3/6 for the 27-unit ends and 1/2 for the rest, so
* that every element's sampling time constant is at most about 3 ns at ss_cold (8.2 kOhm
* x 11 units, 2.4 kOhm x 27 units, 33.8 fF a unit at cap high).  The phases last about
* 370 ns.
XSW0 T0 PHI1D PHI1DB PHI2D VINP VINN VREFP VREFN BP0 BN0 VDDD VSS dacsw wn=1 wp=2 wsn=3 wsp=6
XSW1 T1 PHI1D PHI1DB PHI2D VINP VINN VREFP VREFN BP1 BN1 VDDD VSS dacsw wn=1 wp=2 wsn=1 wsp=2
XSW2 T2 PHI1D PHI1DB PHI2D VINP VINN VREFP VREFN BP2 BN2 VDDD VSS dacsw wn=1 wp=2 wsn=1 wsp=2
XSW3 T3 PHI1D PHI1DB PHI2D VINP VINN VREFP VREFN BP3 BN3 VDDD VSS dacsw wn=1 wp=2 wsn=1 wsp=2
XSW4 T4 PHI1D PHI1DB PHI2D VINP VINN VREFP VREFN BP4 BN4 VDDD VSS dacsw wn=1 wp=2 wsn=1 wsp=2
XSW5 T5 PHI1D PHI1DB PHI2D VINP VINN VREFP VREFN BP5 BN5 VDDD VSS dacsw wn=1 wp=2 wsn=1 wsp=2
XSW6 T6 PHI1D PHI1DB PHI2D VINP VINN VREFP VREFN BP6 BN6 VDDD VSS dacsw wn=1 wp=2 wsn=1 wsp=2
XSW7 T7 PHI1D PHI1DB PHI2D VINP VINN VREFP VREFN BP7 BN7 VDDD VSS dacsw wn=1 wp=2 wsn=1 wsp=2
XSW8 T8 PHI1D PHI1DB PHI2D VINP VINN VREFP VREFN BP8 BN8 VDDD VSS dacsw wn=1 wp=2 wsn=1 wsp=2
XSW9 T9 PHI1D PHI1DB PHI2D VINP VINN VREFP VREFN BP9 BN9 VDDD VSS dacsw wn=1 wp=2 wsn=1 wsp=2
XSW10 T10 PHI1D PHI1DB PHI2D VINP VINN VREFP VREFN BP10 BN10 VDDD VSS dacsw wn=1 wp=2 wsn=1 wsp=2
XSW11 T11 PHI1D PHI1DB PHI2D VINP VINN VREFP VREFN BP11 BN11 VDDD VSS dacsw wn=1 wp=2 wsn=1 wsp=2
XSW12 T12 PHI1D PHI1DB PHI2D VINP VINN VREFP VREFN BP12 BN12 VDDD VSS dacsw wn=1 wp=2 wsn=1 wsp=2
XSW13 T13 PHI1D PHI1DB PHI2D VINP VINN VREFP VREFN BP13 BN13 VDDD VSS dacsw wn=1 wp=2 wsn=1 wsp=2
XSW14 T14 PHI1D PHI1DB PHI2D VINP VINN VREFP VREFN BP14 BN14 VDDD VSS dacsw wn=1 wp=2 wsn=3 wsp=6
* Top plates: to VCM in PHI1, to the summing nodes in PHI2; both nodes sit at VCM, where
* only low-VT gates conduct at ss_cold.  8/16 tgate_lvt: at most 0.82 kOhm at ss_cold,
* 3.9 ns against 4.7 pF (C_tot1 at cap high), and a pole near 40 MHz inside the PHI2 loop,
* above OTA1's UGB (at tt 0.27 kOhm at 0.9 V, a pole near 150 MHz).  The PHI1 pair opens
* at VCM, so its charge is signal-independent and common mode (estimate: about 5 fC net,
* near 1 mV on 4.7 pF).
XTVP TOPP VCM PHI1 PHI1B VDDD VSS tgate_lvt wn=8 wp=16
XTVN TOPN VCM PHI1 PHI1B VDDD VSS tgate_lvt wn=8 wp=16
XTSP TOPP SUMN PHI2 PHI2B VDDD VSS tgate_lvt wn=8 wp=16
XTSN TOPN SUMP PHI2 PHI2B VDDD VSS tgate_lvt wn=8 wp=16
XOTA SUMP SUMN V1P V1N VCM PHI1 PHI1B PHI2 PHI2B VBN VBP VBNC VBPC CMFB CMFB VDDA VSS ota1
* Estimated wire loads (not extracted): summing nodes about 100 um of metal, V1 about 300 um.
CWSP SUMP VSS 10f
CWSN SUMN VSS 10f
CWVP V1P VSS 30f
CWVN V1N VSS 30f
.ends int1
