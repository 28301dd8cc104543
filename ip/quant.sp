* quant: the 4-bit flash quantizer, the atanh ladder and 15 comparators (a parent:
* decks .include this file; the ladder and comparator cells come from their own files).
* Comparator i decides V2P - V2N > TAP(i) - TAP(14-i) = k t_(i+1) FS, and its Q is T(i).
* Ports: V2P V2N VREFP VREFN CLKC T0..T14 VDDD VSS
* The complements QB are left to the SR latches (wire load only): the DAC drivers make
* their own complements from T(i) by inverters.
.subckt quant V2P V2N VREFP VREFN CLKC T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 VDDD VSS
XL VREFP VREFN TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 VSS ladder
XC0 V2P V2N TAP0 TAP14 CLKC T0 TB0 VDDD VSS comparator
XC1 V2P V2N TAP1 TAP13 CLKC T1 TB1 VDDD VSS comparator
XC2 V2P V2N TAP2 TAP12 CLKC T2 TB2 VDDD VSS comparator
XC3 V2P V2N TAP3 TAP11 CLKC T3 TB3 VDDD VSS comparator
XC4 V2P V2N TAP4 TAP10 CLKC T4 TB4 VDDD VSS comparator
XC5 V2P V2N TAP5 TAP9 CLKC T5 TB5 VDDD VSS comparator
XC6 V2P V2N TAP6 TAP8 CLKC T6 TB6 VDDD VSS comparator
XC7 V2P V2N TAP7 TAP7 CLKC T7 TB7 VDDD VSS comparator
XC8 V2P V2N TAP8 TAP6 CLKC T8 TB8 VDDD VSS comparator
XC9 V2P V2N TAP9 TAP5 CLKC T9 TB9 VDDD VSS comparator
XC10 V2P V2N TAP10 TAP4 CLKC T10 TB10 VDDD VSS comparator
XC11 V2P V2N TAP11 TAP3 CLKC T11 TB11 VDDD VSS comparator
XC12 V2P V2N TAP12 TAP2 CLKC T12 TB12 VDDD VSS comparator
XC13 V2P V2N TAP13 TAP1 CLKC T13 TB13 VDDD VSS comparator
XC14 V2P V2N TAP14 TAP0 CLKC T14 TB14 VDDD VSS comparator
* Estimated wire loads (not extracted): the V2 pair's run across 15 comparators, and
* the CLKC tree.
CWV2P V2P VSS 30f
CWV2N V2N VSS 30f
CWCLKC CLKC VSS 40f
.ends quant
