# qnoise_gain: attempts

The row: in-band quantization noise at least 3 dB below that of uniform 4-bit levels with
the same full-scale reference, for inputs from -60 to -20 dBFS (model without thermal noise,
with extracted ladder thresholds and mismatch comparator offsets). The figure is
model.qnoise_gain_db (benches/model.py): the least, over 21 levels of -60..-20 dBFS in 2 dB
steps and the tone bins, of the uniform levels' in-band noise less the drawn levels', in
2^16-sample records; the uniform quantizer gets the same threshold errors. The attempts
below the first heading were judged on two tones (bins 61 and 263); those under "The
three-tone grid" on three (61, 263 and 503).

## Attempt 1: the levels chosen on the row's statistic (the design as built)

- What: a = 0.96, N = 139 (docs/levels.md), chosen with the ideal loop on this statistic
  with ten seeded offset draws of 3 sigma near 8 mV: least 3.50 dB there (per-seed least
  3.50 to 4.49). The circuit: the slices' switched-capacitor inputs (ip/preamp.sp), the
  extracted ladder (layout/ladder.tcl), quant_thr_mismatch 3 sigma near 8 mV.
- Run: the sign-off run of `bash .ci/run` on a clean clone of 2526cfb (2026-12-23), model
  bench at tt, ss_cold and ff_hot, nominal and 10 mismatch samples each (schematic blocks,
  extracted ladder and first-DAC array).
- Result: missed. Least 2.14 dB at ff_hot sample 7 and 2.29 dB at tt sample 7, both at
  -20 dBFS, bin 263 (medians of their 42 records 5.17 and 4.96 dB); every other run was
  met, the next least 3.24 dB (tt sample 6); the nominal runs 3.97 / 3.85 / 4.14 dB at tt /
  ss_cold / ff_hot. The run before it (b36241a), whose OTA benches read a railed gain under
  mismatch (docs/failures.md) and so gave the model leaks of up to 0.6 % a cycle, had its
  least at 3.02 dB (tt sample 10) and 3.31 dB at tt sample 7.
- What the figure rests on (read here with the model alone, Icarus, from the parameters
  that the run printed; `python3` scripts outside the project, 2026-12-23):
  - Sample 7 at tt with its printed parameters (6 significant digits) gave 2.66 dB, not
    2.29: the least over the grid moves by some tenths of a dB with changes of parameters
    far below any circuit tolerance.
  - The same sample with the nominal run's DAC weights in place of its own gave 3.81 dB;
    with the nominal thresholds and its own DAC weights, 4.03 dB: the dip needs both.
  - The sample's threshold errors scaled by 0.75 and 0.5 (a quantizer of smaller offset)
    gave 3.31 and 3.16 dB at tt and 3.62 and 2.94 dB at ff_hot: not monotonic, so a smaller
    comparator offset alone does not carry the row.
- Where next: the dip sits at the top of the range (-20 dBFS) on bin 263, where the drawn
  levels' outer steps and the first DAC's element errors meet; the candidates are a milder
  compression (a below 0.96 raises the outer levels' density; the levels study showed a =
  0.90 failing lower at small signals), a larger N for the DAC elements' matching, or both,
  chosen again on this statistic with the model's block figures and mismatch samples in
  place of the ideal loop's.

## Attempt 2: twice the preamp's load resistance (a smaller latch share of the offset)

- What: in ip/preamp.sp both loads at 340 squares' length in place of 170 (w = 0.35 um,
  about 316 kOhm: 0.4 V drop at balance, preamp gain near 10 in place of 5, so the StrongARM
  latch's own offset counts a tenth at V2 in place of a fifth; the output pole near 16 ns,
  still well before CLKC). Not adopted: the design keeps 170 squares.

      -XRA VDDA OUTN VSS sky130_fd_pr__res_high_po w=0.35 l=170
      -XRB VDDA OUTP VSS sky130_fd_pr__res_high_po w=0.35 l=170
      +XRA VDDA OUTN VSS sky130_fd_pr__res_high_po w=0.35 l=340
      +XRB VDDA OUTP VSS sky130_fd_pr__res_high_po w=0.35 l=340

- Run: that change on a clone of the project at c4914ae, `make build`, then
  `signoff sim signoff/adamod.toml model --corner tt,ff_hot --samples 10 -j 8` (2026-12-23;
  the model bench's own block simulations and bisection, drawn blocks extracted).
- Result: missed. qnoise_gain_db 2.70 dB at tt sample 7 and 2.36 dB at ff_hot sample 7
  (2.29 and 2.14 before); the other samples 3.60 to 4.52 dB; nominal 3.27 dB at tt (3.97
  before) and 4.14 dB at ff_hot. The samples' largest threshold errors (thr_err_max_mv)
  were 2.6 to 5.8 mV, about what they were: the latch was not the main share of the offset.
  The transistor rows that the change would move (comparator_resolve, quant, loop) were not
  run.

## Attempt 3: a milder compression, a = 0.95 at the same N = 139

- What: `python3 design/levels/table.py 0.95 139` (element counts 25 12 8 6 6 5 5 5 5 5 6 6
  8 12 25 in place of 27 11 8 6 5 5 5 5 5 5 5 6 8 11 27; the unit counts of Ci1, Ci2 and Cs2
  unchanged), then `make build`, which regenerated both DAC arrays, the ladder, the decoder's
  table and the bench level blocks, and drew the two layouts again.
- Run: on a clone of the project at ea89387, `signoff sim signoff/adamod.toml model --corner
  tt,ff_hot --samples 10 -j 8` (2026-12-23; the model bench's own block simulations and
  bisection, drawn blocks extracted from the new drawings).
- Result: every one of the 22 runs met. qnoise_gain_db least 3.51 dB (ff_hot sample 6),
  3.64 dB at tt (sample 6); sample 7 3.90 / 3.87 dB at tt / ff_hot; nominal 4.02 / 4.39 dB.
  dr_db least 88.23 dB (ff_hot nominal; dr_stretch's 88 dB with 0.23 dB to spare, 88.57
  with a = 0.96), sndr_db least 78.52 dB.
- Not adopted yet: ss_cold and every transistor row that the new levels move (dac1 and the
  extracted array's rows, the ladder and quant rows, int1_step, int2_step, the loop, the
  layouts' DRC and LVS) were not run; the design keeps a = 0.96 until a whole sign-off run
  with a = 0.95 stands.

## The row's measurement mended (design review S1, S2): met with the design as built

Not a fourth attempt at the circuit: the levels stay a = 0.96, N = 139, and no circuit
changed. The third review found the figure was not its row's words (the drawn side had the
sample's mismatched DAC weights, the uniform side ideal ones) and that it moved with the
seventh digit of a parameter (one deterministic record a cell). The figure now gives both
sides the DACs as drawn and averages three start phases a cell, with its spread printed
(measure/qgain.py; README, the loop model).
- Run: `signoff sim signoff/adamod.toml model --samples 10 -j 3` (2026-12-24, commit e1795a2;
  model, extracted arrays, schematic blocks), the 33 runs that the row reads.
- Result: met in all 33. Least 3.52 dB at ff_hot sample 9 (spread 0.24 dB), 3.60 dB at tt
  (sample 5, spread 0.29), 3.77 dB at ss_cold (nominal, spread 0.37); the least less its
  spread is 3.18 dB at its smallest (tt sample 10: 3.66 - 0.49). The old figure, printed as
  qnoise_gain_asbuilt_db, read as before. The row left the pending list on this run; the
  sign-off run's figure is in the README's table.

# The three-tone grid

A tone at bin 503 (9.82 kHz) puts its second harmonic near the band's top, where the NTF
suppresses least. There the design of f256218 missed: 1.527 dB at ff_hot sample 7 and
2.584 dB at tt sample 7, both at -20 dBFS (`signoff sim signoff/adamod.toml model
--samples 10 -j 8` on a550c30, 2026-12-25; model, schematic blocks with the ladder and the
first DAC's array extracted). The cause is the even part of the comparators' offsets about
mid-code (docs/failures.md). `python3 model/qgain_study.py --part odd` (or `--part even`)
on that run's ff_hot and tt sample 7 folders keeps only the odd (even) part of each
threshold error on both sides: 4.11 and 3.72 dB with the odd part alone, 2.35 and 3.43 dB
with the even part alone. With every error scaled by 0.5 (`--scale 0.5`, all 33 runs) the
least was 3.21 dB (ff_hot sample 6) and ff_hot sample 7 read 3.92 dB; with 0.7, ff_hot
sample 7 still read 2.84 dB. So the offsets had to come down about twofold.

Each attempt below was run as `signoff sim signoff/adamod.toml model --samples 10` (the 33
runs that the row reads) on a copy of the project with the change, after `make build`.

## Attempt 1: offset storage on the slices' sampling capacitors

- What: in ip/preamp.sp, in place of the NMOS switches that held each gate node at VCM in
  PHI2, a PMOS switch (0.42/0.15, gate PHI2B) closes each input device on its own drain,
  so the capacitors store the pair's offset and its loads'. The preamp's port VCM became
  PHI2B (ip/quant.sp, ip/adamod.sp and the benches that hold a slice). Loads unchanged
  (170 um, gain gm R near 5).
- Result: missed. Least 2.82 dB at ff_hot sample 10 (-20 dBFS, bin 503, spread 0.69 dB),
  next 3.29 dB (ss_cold sample 9); quant_thr_mismatch's 3 sigma over tt's ten samples
  4.63 mV against 8.84 mV before. The threshold errors' sigma over the ten samples (rms
  over the slices) fell from 1.86 to 1.00 mV at ss_cold but only from 2.32 to 1.75 mV at
  ff_hot, where the preamp's gain is least: what is left is mostly the StrongARM latch's
  own offset over that gain.

## Attempt 2: offset storage and twice the preamp's load (the design)

- What: attempt 1 with both loads at 340 um (about 316 kOhm, 0.4 V drop, gain near 10), so
  the latch's offset counts a tenth and the pair's an eleventh at the preamp's input.
- Result: met in all 33 runs. Least 3.297 dB at ss_cold sample 6 (-50 dBFS, bin 263, spread
  0.04 dB); at bin 503 no run is the least, and ff_hot sample 7 reads 3.62 dB. The
  least less its spread is 2.51 dB at its smallest (ff_hot sample 4: 3.71 - 1.20, at
  -48 dBFS, bin 263). quant_thr_mismatch's 3 sigma over tt's ten samples is 2.20 mV; the
  errors' sigma (rms over the slices) is 0.57 / 0.44 / 0.79 mV at tt / ss_cold / ff_hot,
  against 2.01 / 1.86 / 2.32 mV before.
  dr_db 89.13 dB at ff_hot (88.79 before), sndr_db at least 76.51 dB.
- The same with the loads at 510 um (gain near 15, not adopted): least 3.299 dB, at the same
  run and cell, and 1.43 mV for quant_thr_mismatch. The least is now set by the levels at
  small signals, where the nominal runs read 3.8 to 4.3 dB, not by the offsets, so the
  larger load, which lowers the latch's input common mode to about 1.1 V at ss_cold, buys
  no margin on this row.
- The sign-off run inside `bash .ci/run` on a clean clone of e152250 (2026-12-25, SIGNOFF
  PASS) read the same least, 3.297 dB at ss_cold sample 6, and met every row. The rows that
  the slices reach moved within their limits: quant_thr_mismatch 1.99 mV (7.99 before, limit
  9), quant_thr_err 1.84 mV at its most (1.83), comparator_resolve 190.4 ns at its least
  (190.8), ladder_thr_err 0.689 mV at ss_cold (0.445, limit 1; its cause was not examined,
  and a likely one is that the gate nodes now settle through the preamp's loads in PHI2),
  power 347.2 uW (344.5), and the loop's rows at every corner with no decision on the wrong
  side.
