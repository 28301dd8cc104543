# The levels: a and N

The atanh strength a and the unit count N of both DACs were chosen on the rows' own
statistics (design review, finding R8) with the ideal real-number loop of model/
(model/adamod_loop.sv in Icarus, k = 0.5, fixed seeds) and numpy spectra; the method is in
the header of design/levels/study.py. The table below is the chosen candidate's line, as
printed by the run named under it (model figures, ideal loop: no transistor, no extracted
capacitance). The locked rows of the specification are judged later on the model with
block figures and extracted arrays; these are the design margins that the choice left.

| a | N_target | N | n_i (i = 0..7) | qnoise_gain dB (>= 3) | margin | median | DR dB (>= 84; 88) | margin | SNDR -3 dBFS dB (>= 60) | margin | peak V2/k (<= 1.2) | margin |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.96 | 140 | 139 | 27 11 8 6 5 5 5 5 | 3.50 | +0.50 | 5.29 | 88.68 | +4.68; +0.68 | 76.27 | +16.27 | 1.149 | +0.051 |

Where each least qnoise_gain falls (amplitude dBFS, bin, seed), and the range of the ten per-seed least gains:

- a = 0.96, N = 139: at (-48, 263, 8); per-seed least 3.50 .. 4.49 dB

thermal noise in band at ff_hot: ktc_int1 1.66e-10, ota1_inband 8e-11, ota1_folded 8e-11, int2_refs 3e-11; total 3.56e-10 V^2 (sigma per sample 0.000107 FS)

Run: `python3 design/levels/study.py 0.96:140` (three model processes; 142 s here).
Without arguments it runs every candidate of the study (a = 0.90 to 0.97 at N near 140,
and a = 0.96 at N near 124 and 160). The chosen table is design/levels/levels.json, made by
design/levels/table.py; `make build` regenerates the DAC arrays, the ladder and the
decoder's look-up table from it.

Margins: qnoise_gain is the thinnest (+0.5 dB at its least point, -48 dBFS at bin 263,
seed 8; the median over the grid is 5.3 dB). DR includes the planned thermal terms at
ff_hot (architecture, section Budgets); SNDR includes drawn DAC unit mismatch.
