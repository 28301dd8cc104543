* preamp: the input of one quantizer slice: a switched-capacitor input that subtracts the
* slice's tap pair from V2, and a static two-input preamp before the StrongARM latch.
* One per comparator of the quantizer.
*
* Why switched capacitors (design review Q1): a four-input pair (V2 and the taps on one
* tail) decides (V2P - V2N) - (REFP - REFN) exactly only while V2's common mode equals the
* taps' (VCM); the loop holds V2's common mode where OTA2's switched-capacitor CMFB puts it
* (0.88 to 0.94 V over the corners), and a 10 mV difference moved the large thresholds by
* 15 to 18 mV.  Here each side's capacitor CSP (CSN) samples its tap in PHI2 while its input
* device is closed on its own drain, and takes V2P (V2N) in PHI1D, so that
*     GP - GN = alpha ((V2P - V2N) - (REFP - REFN)) - VOS / (1 + A),
* alpha = CS / (CS + gate and wire capacitance of G), VOS the offset of the pair and its
* loads, A = gm R.  At the threshold both gate nodes move by alpha (CM(V2) - CM(taps)) from
* where PHI2 left them, so the zero crossing holds whatever V2's common mode and whatever
* the law of the pair; the common mode reaches only a two-input pair, which rejects it.
* The offsets' part that is even about mid-code acts as a second harmonic of the signal,
* which the NTF shapes least near the band's top; with storage, what reaches V2 is the
* latch's offset over alpha A and the pair's over alpha (1 + A).
* The preamp is always on, so V2 sees no switched channel charge from it, and the latch
* kicks only this stage's outputs.  V2 sees the capacitors only in PHI1 (the comparators
* fire on CLKC, which clkgen raises well after PHI1D, once OTA2 has recovered from this
* load's step); in PHI2, when OTA2 integrates, they sit on the taps.
* Timing (bottom-plate sampling): G is released at PHI2's fall, before the capacitors leave
* the taps at PHI2D's fall, so the charge trapped on G is set by the G switch alone, the
* same on both sides (common mode); the switches on the capacitors' tap side then open onto
* a node that G no longer fixes.
* Ports: INP INN REFP REFN OUTP OUTN PHI1D PHI1DB PHI2 PHI2B PHI2D PHI2DB VBN VDDA VDDD VSS
*   INP, INN    V2P, V2N;  REFP, REFN  the slice's taps TAP(i), TAP(14-i)
*   OUTP, OUTN  to the latch: OUTP - OUTN rises with (INP - INN) - (REFP - REFN)
*   PHI2B       PHI2's complement, for the offset-storage switches
*   VBN         from bias (the NMOS unit 1/1 carries I0 = 2.5 uA)
.subckt preamp INP INN REFP REFN OUTP OUTN PHI1D PHI1DB PHI2 PHI2B PHI2D PHI2DB VBN VDDA VDDD VSS
* ---- Sampling capacitors ------------------------------------------------------------------
* 10 x 10 um MIM, 206 fF: alpha near 0.8 against the pair's gate (about 40 fF in weak
* inversion) and the switches; top plate (capm, the lighter parasitic) on the gate node,
* bottom plate (metal3) on the driven side.  Mismatch 0.05 % (0.47 % / 10 um) moves only
* alpha, not the threshold.  The 15 slices load V2 by about 15 x 45 fF per side in series.
XCSP GP SP sky130_fd_pr__cap_mim_m3_1 w=10 l=10 mult=1
XCSN GN SN sky130_fd_pr__cap_mim_m3_1 w=10 l=10 mult=1
* ---- Switches --------------------------------------------------------------------------
* Capacitor side: taps (0.70 to 1.10 V) in PHI2D and V2 (VCM +/- 0.3 V) in PHI1D, both
* mid-rail, so low-VT transmission gates (NMOS 0.42/0.15 and PMOS 0.84/0.35, the kit's
* least lvt sizes): at most about 22 kOhm at ss, 1.71 V, 0 C, 5 ns against 0.2 pF.
XS1N INP PHI1D SP VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1P INP PHI1DB SP VDDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XS2N INN PHI1D SN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS2P INN PHI1DB SN VDDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XS3N REFP PHI2D SP VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS3P REFP PHI2DB SP VDDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XS4N REFN PHI2D SN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS4P REFN PHI2DB SN VDDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
* Offset storage in PHI2: each input device closed on its own drain.  G then sits at
* VDDA - R I0/2 (1.32 / 1.40 / 1.46 V at ss_cold / tt / ff_hot), too high for an NMOS driven
* from VDDD, so PMOS at the least size: about 0.3 fC each, a millivolt of common mode on G.
XR1 GP PHI2B OUTN VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XR2 GN PHI2B OUTP VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* ---- Preamp -----------------------------------------------------------------------------
* Input pair: W L = 16 um2, about 40 fF of gate in weak inversion, so alpha near 0.8; its
* offset (about 1.6 mV sigma at V2) is stored in PHI2, and a larger pair would only lower
* alpha.  1.25 uA each: weak inversion, gm near 35 uS.  L = 2 for a small overlap share.
XM1 OUTN GP TAIL VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2 OUTP GN TAIL VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Tail: one NMOS unit at VBN, I0 = 2.5 uA (15 stages: 37.5 uA, 68 uW at 1.8 V).
XMT TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Loads: 971 squares of 0.35 um high_po, about 316 kOhm: 0.4 V drop at balance, gain gm R
* near 10, so the latch's own offset counts a tenth and the pair's an eleventh; with about
* 50 fF on each output (the latch's input gates and wire) the pole is near 16 ns, far inside
* the time from the capacitors' step to CLKC.
XRA VDDA OUTN VSS sky130_fd_pr__res_high_po w=0.35 l=340
XRB VDDA OUTP VSS sky130_fd_pr__res_high_po w=0.35 l=340
* Estimated wire loads (not extracted).
CWGP GP VSS 2f
CWGN GN VSS 2f
CWSP SP VSS 3f
CWSN SN VSS 3f
CWA OUTN VSS 3f
CWB OUTP VSS 3f
CWT TAIL VSS 2f
.ends preamp
