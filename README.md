# ADAMOD: a companding audio sigma-delta modulator on SKY130

ADAMOD is an audio-band, second-order, 16-level (4-bit) switched-capacitor sigma-delta
modulator for a hearing-aid or wearable audio SoC, on SKY130 1.8 V devices: 1.28 MS/s,
OSR 32, 20 kHz bandwidth, 1.71 to 1.89 V, 0 to 70 C. Its flash quantizer and both feedback
DACs follow one atanh law, fine levels near mid-code and coarse ones at the ends, so small
signals see less quantization noise than uniform 4-bit levels would give; a 16-entry
look-up table in the logic linearises the output. There is no dynamic element matching.

The macro sits between a microphone front end (its input, VINP/VINN, a differential level
about VCM) and a decimator (its output, the linearised code y, or the thermometer code T
itself). The clock (1.28 MHz) and the references (VREFP 1.4 V, VREFN 0.4 V, VCM 0.9 V) come
from outside; full scale FS = VREFP - VREFN = 1.0 V differential.

## Block diagram

```
 VINP/VINN --+------------------------------+
             v                              v
  [DAC1 array: samples X in PHI1]   [DAC2 array: samples X]   [Cs2: samples V1]
             | PHI2: bottom plates to VREFP/VREFN by T              |
             v                              v                        v
          INT1 (ota1, Ci1) ---V1---->  INT2 (ota2, Ci2) ---V2--> QUANT --T[14:0]--> adamod_dec --> y, code
             ^                              ^                   15 x (preamp +        ones count,
             +--------- T[14:0] (SR latches; complements by inverters) StrongARM)     look-up table
                                                                 on the atanh ladder
  CLK --> clkgen --> PHI1, PHI1D, PHI2, PHI2D, CLKC          bias --> ota1, ota2, preamps
```

Loop: V1[n+1] = V1[n] + (X[n] - Y[n])/2, V2[n+1] = V2[n] + 2k (X[n] + V1[n] - Y[n]),
Y = L(Q(V2/k)), k = 0.5; a = 0.96, N = 139 unit capacitors per DAC side
(design/levels/levels.json). Ports and conventions: docs/interfaces.md.

## Results

RESULTS_TABLE

## Tools the project needs

- `signoff`, the sign-off command installed on this machine (`signoff help`). It is the
  project's sign-off: its last line is the verdict, and only **SIGNOFF PASS** is signed
  off. SIGNOFF OPEN means that everything that failed is on the pending list
  (signoff/pending), which CI prints.
- ngspice 45 (with XSPICE d_cosim), Icarus Verilog 13, Python 3 with numpy and pytest, GNU
  make, and the sky130A kit under $PDK_ROOT.

## Build, test, simulate

    make build                      # regenerate from design/levels; compile the decoder for d_cosim
    make test                       # the test command: pytest of the measurement and generator code
    make sim BENCH=ota1 CORNER=tt   # one bench at one corner (signoff sim)
    make signoff                    # the whole sign-off run, as CI runs it

CI is `bash .ci/run`: it installs what it uses, builds from source, runs `make test`,
prints signoff/pending and runs `signoff run` on each configuration in signoff/.

CI_TIMES

## Where things are

| folder | what |
|---|---|
| ip/ | one block a file: hand-written SPICE subcircuits (leaf cells and the parents int1, int2, quant, adamod) |
| design/levels/ | the level table and its generators (DAC arrays, ladder, look-up table), and the levels study |
| rtl/ | adamod_dec.sv, the decoder, and its generated look-up table |
| benches/ | plain ngspice decks, one a bench; benches/cosim/ wraps the decoder for d_cosim |
| measure/ | post scripts of the benches (loop error, start-up settling, spectra), with tests in tests/ |
| model/ | the real-number SystemVerilog loop and its runner |
| signoff/ | the sign-off configuration, the locked limits (a byte copy), the pending list |
| docs/ | interfaces, review table, design failures; doc/ holds the second review's cases |
