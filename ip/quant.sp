* quant: the 4-bit flash quantizer, the atanh ladder and 15 slices (a parent: decks
* .include this file; the ladder, preamp and comparator cells come from their own files).
* Comparator i decides V2P - V2N > TAP(i) - TAP(14-i) = k t_(i+1) FS, and its Q is T(i).
* Each slice's input (ip/preamp.sp) samples its two taps on capacitors in PHI2, with its
* preamp's offset stored on them, and takes V2 in PHI1D, so that its decision does not
* depend on V2's common mode (design review Q1);
* the StrongARM latch decides the preamp's outputs on CLKC (its reference pair held off at
* VSS), well after PHI1D, when V2 has settled from that step (design review Q5).
* Ports: V2P V2N VREFP VREFN PHI1D PHI1DB PHI2 PHI2B PHI2D PHI2DB CLKC T0..T14 VBN VDDA VDDD VSS
*   PHI2B: the slices' offset-storage phase;  VBN, VDDA: the preamps' bias and supply
* The complements QB are left to the SR latches (wire load only): the DAC drivers make
* their own complements from T(i) by inverters.
.subckt quant V2P V2N VREFP VREFN PHI1D PHI1DB PHI2 PHI2B PHI2D PHI2DB CLKC T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 VBN VDDA VDDD VSS
XL VREFP VREFN TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 VSS ladder
XP0 V2P V2N TAP0 TAP14 AP0 AN0 PHI1D PHI1DB PHI2 PHI2B PHI2D PHI2DB VBN VDDA VDDD VSS preamp
XC0 AP0 AN0 VSS VSS CLKC T0 TB0 VDDD VSS comparator
XP1 V2P V2N TAP1 TAP13 AP1 AN1 PHI1D PHI1DB PHI2 PHI2B PHI2D PHI2DB VBN VDDA VDDD VSS preamp
XC1 AP1 AN1 VSS VSS CLKC T1 TB1 VDDD VSS comparator
XP2 V2P V2N TAP2 TAP12 AP2 AN2 PHI1D PHI1DB PHI2 PHI2B PHI2D PHI2DB VBN VDDA VDDD VSS preamp
XC2 AP2 AN2 VSS VSS CLKC T2 TB2 VDDD VSS comparator
XP3 V2P V2N TAP3 TAP11 AP3 AN3 PHI1D PHI1DB PHI2 PHI2B PHI2D PHI2DB VBN VDDA VDDD VSS preamp
XC3 AP3 AN3 VSS VSS CLKC T3 TB3 VDDD VSS comparator
XP4 V2P V2N TAP4 TAP10 AP4 AN4 PHI1D PHI1DB PHI2 PHI2B PHI2D PHI2DB VBN VDDA VDDD VSS preamp
XC4 AP4 AN4 VSS VSS CLKC T4 TB4 VDDD VSS comparator
XP5 V2P V2N TAP5 TAP9 AP5 AN5 PHI1D PHI1DB PHI2 PHI2B PHI2D PHI2DB VBN VDDA VDDD VSS preamp
XC5 AP5 AN5 VSS VSS CLKC T5 TB5 VDDD VSS comparator
XP6 V2P V2N TAP6 TAP8 AP6 AN6 PHI1D PHI1DB PHI2 PHI2B PHI2D PHI2DB VBN VDDA VDDD VSS preamp
XC6 AP6 AN6 VSS VSS CLKC T6 TB6 VDDD VSS comparator
XP7 V2P V2N TAP7 TAP7 AP7 AN7 PHI1D PHI1DB PHI2 PHI2B PHI2D PHI2DB VBN VDDA VDDD VSS preamp
XC7 AP7 AN7 VSS VSS CLKC T7 TB7 VDDD VSS comparator
XP8 V2P V2N TAP8 TAP6 AP8 AN8 PHI1D PHI1DB PHI2 PHI2B PHI2D PHI2DB VBN VDDA VDDD VSS preamp
XC8 AP8 AN8 VSS VSS CLKC T8 TB8 VDDD VSS comparator
XP9 V2P V2N TAP9 TAP5 AP9 AN9 PHI1D PHI1DB PHI2 PHI2B PHI2D PHI2DB VBN VDDA VDDD VSS preamp
XC9 AP9 AN9 VSS VSS CLKC T9 TB9 VDDD VSS comparator
XP10 V2P V2N TAP10 TAP4 AP10 AN10 PHI1D PHI1DB PHI2 PHI2B PHI2D PHI2DB VBN VDDA VDDD VSS preamp
XC10 AP10 AN10 VSS VSS CLKC T10 TB10 VDDD VSS comparator
XP11 V2P V2N TAP11 TAP3 AP11 AN11 PHI1D PHI1DB PHI2 PHI2B PHI2D PHI2DB VBN VDDA VDDD VSS preamp
XC11 AP11 AN11 VSS VSS CLKC T11 TB11 VDDD VSS comparator
XP12 V2P V2N TAP12 TAP2 AP12 AN12 PHI1D PHI1DB PHI2 PHI2B PHI2D PHI2DB VBN VDDA VDDD VSS preamp
XC12 AP12 AN12 VSS VSS CLKC T12 TB12 VDDD VSS comparator
XP13 V2P V2N TAP13 TAP1 AP13 AN13 PHI1D PHI1DB PHI2 PHI2B PHI2D PHI2DB VBN VDDA VDDD VSS preamp
XC13 AP13 AN13 VSS VSS CLKC T13 TB13 VDDD VSS comparator
XP14 V2P V2N TAP14 TAP0 AP14 AN14 PHI1D PHI1DB PHI2 PHI2B PHI2D PHI2DB VBN VDDA VDDD VSS preamp
XC14 AP14 AN14 VSS VSS CLKC T14 TB14 VDDD VSS comparator
* Estimated wire loads (not extracted): the V2 pair's run across 15 slices, each tap's run
* from the drawn ladder to its two slices, and the CLKC tree.
CWTAP0 TAP0 VSS 20f
CWTAP1 TAP1 VSS 20f
CWTAP2 TAP2 VSS 20f
CWTAP3 TAP3 VSS 20f
CWTAP4 TAP4 VSS 20f
CWTAP5 TAP5 VSS 20f
CWTAP6 TAP6 VSS 20f
CWTAP7 TAP7 VSS 20f
CWTAP8 TAP8 VSS 20f
CWTAP9 TAP9 VSS 20f
CWTAP10 TAP10 VSS 20f
CWTAP11 TAP11 VSS 20f
CWTAP12 TAP12 VSS 20f
CWTAP13 TAP13 VSS 20f
CWTAP14 TAP14 VSS 20f
CWV2P V2P VSS 30f
CWV2N V2N VSS 30f
CWCLKC CLKC VSS 40f
.ends quant
