* adamod: the whole ADAMOD modulator (parent; decks .include this file only).
* Ports: VINP VINN VREFP VREFN VCM CLK T0..T14 VDDA VDDD VSS
*   VINP/VINN: input, a differential level X * FS about VCM (FS = VREFP - VREFN = 1.0 V)
*   VREFP, VREFN, VCM: 1.4 V, 0.4 V, 0.9 V from outside; CLK: 1.28 MHz from outside
*   T0..T14: the quantizer's thermometer code (comparator i is T(i)), valid from a few
*   hundred ns after CLK's rise until the next rise; the decoder samples it on CLK's fall.
* Loop (architecture, section Signal flow): V1[n+1] = V1[n] + (X - Y)/2,
* V2[n+1] = V2[n] + 2k (X + V1 - Y), Y = level(Q(V2 / k)), k = 0.5.
.include tgate.sp
.include dacsw.sp
.include int1.sp
.include int2.sp
.include quant.sp
.subckt adamod VINP VINN VREFP VREFN VCM CLK T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 VDDA VDDD VSS
XCLK CLK PHI1 PHI1B PHI1D PHI1DB PHI2 PHI2B PHI2D PHI2DB CLKC VDDD VSS clkgen
XBIAS VDDA VSS VBN VBP VBNC VBPC bias
XINT1 VINP VINN VCM VREFP VREFN T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14
+ PHI1 PHI1B PHI1D PHI1DB PHI2 PHI2B PHI2D PHI2DB V1P V1N VBN VBP VBNC VBPC VDDA VDDD VSS int1
XINT2 V1P V1N VINP VINN VCM VREFP VREFN T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14
+ PHI1 PHI1B PHI1D PHI1DB PHI2 PHI2B PHI2D PHI2DB V2P V2N VBN VBP VBNC VBPC VDDA VDDD VSS int2
XQ V2P V2N VREFP VREFN PHI1D PHI1DB PHI2 PHI2B PHI2D PHI2DB CLKC T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 VBN VDDA VDDD VSS quant
* Estimated wire loads (not extracted): each phase net runs across both integrators,
* about 1 mm of metal 2 each.
CWP1 PHI1 VSS 100f
CWP1B PHI1B VSS 100f
CWP1D PHI1D VSS 100f
CWP1DB PHI1DB VSS 100f
CWP2 PHI2 VSS 100f
CWP2B PHI2B VSS 100f
CWP2D PHI2D VSS 100f
CWP2DB PHI2DB VSS 100f
CWCC CLKC VSS 80f
.ends adamod
