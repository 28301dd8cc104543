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
* DAC1: C_tot1 = 4.0 pF per side, N unit MIMs (generated from the level table).
XDAC TOPP TOPN BP0 BP1 BP2 BP3 BP4 BP5 BP6 BP7 BP8 BP9 BP10 BP11 BP12 BP13 BP14 BN0 BN1 BN2 BN3 BN4 BN5 BN6 BN7 BN8 BN9 BN10 BN11 BN12 BN13 BN14 VSS dac1_array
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
* Ci1 = 2 C_tot1 = 8.0 pF per side, built from DAC1's unit cell (3.65 x 3.65 um), 278 in
* parallel (design review Q4): the MIM's edge term moves a unit and Ci1 alike over the cap
* corners, so the coefficient C_tot1 / Ci1 = 139 / 278 holds; one 63 um plate drifted
* +5 / -4 % against the units (int1_step, cap high / cap low).  m copies share one mismatch
* draw (mult sets its size for the whole), which moves only the coefficient, by about 0.01 %.
* With DAC1's drawn array extracted, its bottom-plate wiring adds about 1.8 fF a unit to
* C_tot1 (6.3 %), and int1_step reads the coefficient 6.6 % high at tt; Ci1 stays a count of
* units, since the wiring does not follow the MIM's corners.  The loop's noise transfer keeps
* its two zeros at DC; its poles move slightly.
XCIP V1P SUMN sky130_fd_pr__cap_mim_m3_1 w=3.65 l=3.65 mult=278 m=278
XCIN V1N SUMP sky130_fd_pr__cap_mim_m3_1 w=3.65 l=3.65 mult=278 m=278
XOTA SUMP SUMN V1P V1N VCM PHI1 PHI1B PHI2 PHI2B VBN VBP VBNC VBPC CMFB CMFB VDDA VSS ota1
* Estimated wire loads (not extracted): summing nodes about 100 um of metal, V1 about 300 um.
CWSP SUMP VSS 10f
CWSN SUMN VSS 10f
CWVP V1P VSS 30f
CWVN V1N VSS 30f
.ends int1
