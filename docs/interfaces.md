# ADAMOD block interfaces

The ports and conventions that every block file in ip/ keeps. The plan behind them is the
architecture's; the levels come from design/levels (see docs/levels.md).

## Supplies, references, clock

| net | value | from |
|---|---|---|
| VDDA | 1.71 to 1.89 V (corner vdd) | analog supply: OTAs, bias |
| VDDD | same as VDDA | digital supply: clock generator, comparators, latches, switch drivers |
| VSS | 0 | ground and substrate |
| VREFP, VREFN | 1.4 V, 0.4 V at every corner | outside; FS = VREFP - VREFN = 1.0 V differential |
| VCM | 0.9 V | outside |
| CLK | 1.28 MHz, 50 % duty, 0 to VDDD | outside; T = 781.25 ns |

Scalar node names are used for buses: T0..T14, TAP0..TAP14, BP0..BP14, BN0..BN14.

## Phases (clkgen)

| net | meaning |
|---|---|
| PHI1, PHI1B | CLK high less the non-overlap gap; its complement |
| PHI1D, PHI1DB | PHI1 with both edges delayed (bottom-plate switches open last) |
| PHI2, PHI2B | CLK low less the gap |
| PHI2D, PHI2DB | PHI2 with both edges delayed |
| CLKC | comparator clock: rises about 145 ns after PHI1D (tt; an RC delay), once V2 has settled, falls with PHI1D, low through PHI2 |

Integrators sample in PHI1 and transfer in PHI2. Each quantizer slice samples its two taps
on capacitors in PHI2 (its preamp's offset stored on them) and takes V2 in PHI1D; comparators fire on
CLKC while V2 is held, and their SR latches hold T through PHI2, when the DACs use it. The
logic samples T on CLK's fall.

## Codes and levels

Comparator i (i = 0..14) has REFP = TAP(i), REFN = TAP(14-i); its output Q is T(i), 1 when
V2P - V2N > k t_(i+1) FS with k = 0.5. TAP(i) = VCM + k t_(i+1) FS / 2. A thermometer code
with j ones selects level L_j. DAC element i (n_i units per side): in PHI2D its P-side
bottom plates go to VREFP when T(i) = 1 and to VREFN when T(i) = 0; the N side takes the
other reference. In PHI1D both sides' bottom plates sample VINP and VINN.

## Leaf cells (signoff lists these)

| cell | ports |
|---|---|
| ota1, ota2 | see the header of ip/ota1.sp |
| bias | see the header of ip/bias.sp |
| comparator | INP INN REFP REFN CLKC Q QB VDDD VSS |
| preamp (a quantizer slice's input) | INP INN REFP REFN OUTP OUTN PHI1D PHI1DB PHI2 PHI2D PHI2DB VCM VBN VDDA VDDD VSS |
| ladder | VREFP VREFN TAP0..TAP14 VSS |
| clkgen | CLK PHI1 PHI1B PHI1D PHI1DB PHI2 PHI2B PHI2D PHI2DB CLKC VDDD VSS |
| dac1_array (with INT1's Ci1: top plates CITP, CITN on the summing nodes, bottom plates CIBP, CIBN on V1) | TOPP TOPN BP0..BP14 BN0..BN14 CITP CITN CIBP CIBN VSS |
| dac2_array | TOPP TOPN BP0..BP14 BN0..BN14 VSS |

Parents (decks .include them): int1, int2, quant (V2P V2N VREFP VREFN VCM PHI1D PHI1DB
PHI2 PHI2D PHI2DB CLKC T0..T14 VBN VDDA VDDD VSS), adamod (VINP VINN VREFP VREFN VCM CLK T0..T14 VDDA VDDD VSS).
