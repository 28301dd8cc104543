# ADAMOD at the crossings

Written by crossings/run.py (`make crossings`) from the jobs below; do not edit by hand. Every figure is from the schematic, or from the extracted layout of the drawn blocks where signoff/adamod.toml gives one (the ladder and the first DAC's array), as the sign-off's are. Outside the sign-off: CI does not run these. A failure stays in its table with its reason.

Written by hand from two reports of crossings/run.py. The sections on the quantizer, the comparator, the ladder, the second integrator and OTA2 come from `python3 crossings/run.py -j 3 --only quant,comparator,ladder,int2_step,ota2` in a clean clone of e152250 (2026-12-26, the jobs' job.commit), after the quantizer's slices began to store their preamp's offset; the quant jobs exit non-zero because their search (mode 0) prints no staircase figure, which this page does not judge. The other sections (the loop, the overload run, start-up, the first integrator, OTA1 and the first DAC's array) are as --report wrote them on 2026-12-24 from the jobs of commit 361ad3e, before the offset storage; the loop and the overload run hold the slices and have not been run again since.

### The loop, +0.4 FS DC

| corner | model_agreement (<= 0.5 %FS) | power (<= 450 uW) | loop_dc (<= 0.5 %FS) | loop_wrong_side (<= 5 mV) | loop_t_hold (<= 0) | loop_v2_step (<= 20 mV) | stands |
|---|---|---|---|---|---|---|---|
| tt_1v71_0c | 0.07994 | 318.6 | 0.04796 | 0 | 0 | 0.671 | met |
| tt_1v71_70c | 0.07994 | 329.7 | 0.03197 | 0.2311 | 0 | 0.5531 | met |
| tt_1v89_0c | 0.05596 | 359.6 | 0.03197 | 0.5828 | 0 | 0.5575 | met |
| tt_1v89_70c | 0.08793 | 371.6 | 0.04796 | 0.2283 | 0 | 0.5374 | met |
| ss_1v71_70c | 0.06395 | 321.3 | 0.01599 | 0.1844 | 0 | 0.3939 | met |
| ss_1v89_0c | 0.07994 | 352.7 | 0.06395 | 0.3021 | 0 | 0.6122 | met |
| ss_1v89_70c | 0.07994 | 374.9 | 0 | 0 | 0 | 0.5143 | met |
| ff_1v71_0c | 1.11e-14 | 348.1 | 0.01599 | 0.3738 | 0 | 0.9674 | met |
| ff_1v71_70c | 0.04796 | 363.8 | 0.03197 | 0 | 0 | 0.7225 | met |
| ff_1v89_0c | 0.01599 | 393.4 | 0.01599 | 2.518 | 0 | 0.7325 | met |
| ss_1v71_0c_rclow | 0.01599 | 437.2 | 0.01599 | 0 | 0 | 0.3956 | met |
| ff_1v89_70c_rchigh | 0.01599 | 288.6 | 0 | 0.241 | 0 | 0.7316 | met |

Jobs: `signoff sim crossings/crossings.toml loop --corner tt_1v71_0c --samples 0 -j 1 --out build/crossings/loop/tt_1v71_0c/run --at vin=0.4`, and the same at the other 11 corners. What signoff printed about the rows of this table, and any error:

```
row model_agreement, met on the schematic: 0.0799361 %FS (at most 0.5) at tt_1v71_0c vin=0.4
row power, met on the schematic: 318.619 uW (at most 450) at tt_1v71_0c vin=0.4
row loop_dc, met on the schematic: 0.0479616 %FS (at most 0.5) at tt_1v71_0c vin=0.4
row loop_wrong_side, met on the schematic: 0 mV (at most 5) at tt_1v71_0c vin=0.4
row loop_t_hold, met on the schematic: 0 (at most 0) at tt_1v71_0c vin=0.4
row loop_v2_step, met on the schematic: 0.671018 mV (at most 20) at tt_1v71_0c vin=0.4
row model_agreement, met on the schematic: 0.0799361 %FS (at most 0.5) at tt_1v71_70c vin=0.4
row power, met on the schematic: 329.67 uW (at most 450) at tt_1v71_70c vin=0.4
row loop_dc, met on the schematic: 0.0319744 %FS (at most 0.5) at tt_1v71_70c vin=0.4
row loop_wrong_side, met on the schematic: 0.231115 mV (at most 5) at tt_1v71_70c vin=0.4
row loop_t_hold, met on the schematic: 0 (at most 0) at tt_1v71_70c vin=0.4
row loop_v2_step, met on the schematic: 0.553063 mV (at most 20) at tt_1v71_70c vin=0.4
row model_agreement, met on the schematic: 0.0559552 %FS (at most 0.5) at tt_1v89_0c vin=0.4
row power, met on the schematic: 359.643 uW (at most 450) at tt_1v89_0c vin=0.4
row loop_dc, met on the schematic: 0.0319744 %FS (at most 0.5) at tt_1v89_0c vin=0.4
row loop_wrong_side, met on the schematic: 0.582774 mV (at most 5) at tt_1v89_0c vin=0.4
row loop_t_hold, met on the schematic: 0 (at most 0) at tt_1v89_0c vin=0.4
row loop_v2_step, met on the schematic: 0.557466 mV (at most 20) at tt_1v89_0c vin=0.4
row model_agreement, met on the schematic: 0.0879297 %FS (at most 0.5) at tt_1v89_70c vin=0.4
row power, met on the schematic: 371.65 uW (at most 450) at tt_1v89_70c vin=0.4
row loop_dc, met on the schematic: 0.0479616 %FS (at most 0.5) at tt_1v89_70c vin=0.4
row loop_wrong_side, met on the schematic: 0.228337 mV (at most 5) at tt_1v89_70c vin=0.4
row loop_t_hold, met on the schematic: 0 (at most 0) at tt_1v89_70c vin=0.4
row loop_v2_step, met on the schematic: 0.537373 mV (at most 20) at tt_1v89_70c vin=0.4
row model_agreement, met on the schematic: 0.0639488 %FS (at most 0.5) at ss_1v71_70c vin=0.4
row power, met on the schematic: 321.317 uW (at most 450) at ss_1v71_70c vin=0.4
row loop_dc, met on the schematic: 0.0159872 %FS (at most 0.5) at ss_1v71_70c vin=0.4
row loop_wrong_side, met on the schematic: 0.184376 mV (at most 5) at ss_1v71_70c vin=0.4
row loop_t_hold, met on the schematic: 0 (at most 0) at ss_1v71_70c vin=0.4
row loop_v2_step, met on the schematic: 0.393941 mV (at most 20) at ss_1v71_70c vin=0.4
row model_agreement, met on the schematic: 0.0799361 %FS (at most 0.5) at ss_1v89_0c vin=0.4
row power, met on the schematic: 352.712 uW (at most 450) at ss_1v89_0c vin=0.4
row loop_dc, met on the schematic: 0.0639488 %FS (at most 0.5) at ss_1v89_0c vin=0.4
row loop_wrong_side, met on the schematic: 0.30213 mV (at most 5) at ss_1v89_0c vin=0.4
row loop_t_hold, met on the schematic: 0 (at most 0) at ss_1v89_0c vin=0.4
row loop_v2_step, met on the schematic: 0.612229 mV (at most 20) at ss_1v89_0c vin=0.4
row model_agreement, met on the schematic: 0.0799361 %FS (at most 0.5) at ss_1v89_70c vin=0.4
row power, met on the schematic: 374.921 uW (at most 450) at ss_1v89_70c vin=0.4
row loop_dc, met on the schematic: 0 %FS (at most 0.5) at ss_1v89_70c vin=0.4
row loop_wrong_side, met on the schematic: 0 mV (at most 5) at ss_1v89_70c vin=0.4
row loop_t_hold, met on the schematic: 0 (at most 0) at ss_1v89_70c vin=0.4
row loop_v2_step, met on the schematic: 0.514275 mV (at most 20) at ss_1v89_70c vin=0.4
row model_agreement, met on the schematic: 1.11022e-14 %FS (at most 0.5) at ff_1v71_0c vin=0.4
row power, met on the schematic: 348.123 uW (at most 450) at ff_1v71_0c vin=0.4
row loop_dc, met on the schematic: 0.0159872 %FS (at most 0.5) at ff_1v71_0c vin=0.4
row loop_wrong_side, met on the schematic: 0.373786 mV (at most 5) at ff_1v71_0c vin=0.4
row loop_t_hold, met on the schematic: 0 (at most 0) at ff_1v71_0c vin=0.4
row loop_v2_step, met on the schematic: 0.967404 mV (at most 20) at ff_1v71_0c vin=0.4
row model_agreement, met on the schematic: 0.0479616 %FS (at most 0.5) at ff_1v71_70c vin=0.4
row power, met on the schematic: 363.834 uW (at most 450) at ff_1v71_70c vin=0.4
row loop_dc, met on the schematic: 0.0319744 %FS (at most 0.5) at ff_1v71_70c vin=0.4
row loop_wrong_side, met on the schematic: 0 mV (at most 5) at ff_1v71_70c vin=0.4
row loop_t_hold, met on the schematic: 0 (at most 0) at ff_1v71_70c vin=0.4
row loop_v2_step, met on the schematic: 0.722526 mV (at most 20) at ff_1v71_70c vin=0.4
row model_agreement, met on the schematic: 0.0159872 %FS (at most 0.5) at ff_1v89_0c vin=0.4
row power, met on the schematic: 393.419 uW (at most 450) at ff_1v89_0c vin=0.4
row loop_dc, met on the schematic: 0.0159872 %FS (at most 0.5) at ff_1v89_0c vin=0.4
row loop_wrong_side, met on the schematic: 2.51825 mV (at most 5) at ff_1v89_0c vin=0.4
row loop_t_hold, met on the schematic: 0 (at most 0) at ff_1v89_0c vin=0.4
row loop_v2_step, met on the schematic: 0.732527 mV (at most 20) at ff_1v89_0c vin=0.4
row model_agreement, met on the schematic: 0.0159872 %FS (at most 0.5) at ss_1v71_0c_rclow vin=0.4
row power, met on the schematic: 437.175 uW (at most 450) at ss_1v71_0c_rclow vin=0.4
row loop_dc, met on the schematic: 0.0159872 %FS (at most 0.5) at ss_1v71_0c_rclow vin=0.4
row loop_wrong_side, met on the schematic: 0 mV (at most 5) at ss_1v71_0c_rclow vin=0.4
row loop_t_hold, met on the schematic: 0 (at most 0) at ss_1v71_0c_rclow vin=0.4
row loop_v2_step, met on the schematic: 0.395634 mV (at most 20) at ss_1v71_0c_rclow vin=0.4
row model_agreement, met on the schematic: 0.0159872 %FS (at most 0.5) at ff_1v89_70c_rchigh vin=0.4
row power, met on the schematic: 288.554 uW (at most 450) at ff_1v89_70c_rchigh vin=0.4
row loop_dc, met on the schematic: 0 %FS (at most 0.5) at ff_1v89_70c_rchigh vin=0.4
row loop_wrong_side, met on the schematic: 0.241014 mV (at most 5) at ff_1v89_70c_rchigh vin=0.4
row loop_t_hold, met on the schematic: 0 (at most 0) at ff_1v89_70c_rchigh vin=0.4
row loop_v2_step, met on the schematic: 0.731558 mV (at most 20) at ff_1v89_70c_rchigh vin=0.4
```

### Quantizer thresholds: the search with V2 from OTA2 at its own common mode

| corner | quant_thr_err (<= 5 mV) | stands |
|---|---|---|
| tt_1v71_0c | 1.115 | met |
| tt_1v71_70c | 1.071 | met |
| tt_1v89_0c | 1.259 | met |
| tt_1v89_70c | 0.9287 | met |
| ss_1v71_70c | 2.241 | met |
| ss_1v89_0c | 1.474 | met |
| ss_1v89_70c | 1.922 | met |
| ff_1v71_0c | 1.004 | met |
| ff_1v71_70c | 1.027 | met |
| ff_1v89_0c | 0.3847 | met |
| ss_1v71_0c_rclow | 0.553 | met |
| ff_1v89_70c_rchigh | 1.459 | met |

Jobs: `signoff sim crossings/crossings.toml quant --corner tt_1v71_0c --samples 0 -j 1 --out build/crossings/quant/tt_1v71_0c/run --at mode=0 --at dcm=0`, and the same at the other 11 corners. What signoff printed about the rows of this table, and any error:

```
row quant_thr_err, met on the schematic: 1.11451 mV (at most 5) at tt_1v71_0c dcm=0.0 mode=0.0
row quant_thr_err, met on the schematic: 1.07141 mV (at most 5) at tt_1v71_70c dcm=0.0 mode=0.0
row quant_thr_err, met on the schematic: 1.25866 mV (at most 5) at tt_1v89_0c dcm=0.0 mode=0.0
row quant_thr_err, met on the schematic: 0.928657 mV (at most 5) at tt_1v89_70c dcm=0.0 mode=0.0
row quant_thr_err, met on the schematic: 2.24149 mV (at most 5) at ss_1v71_70c dcm=0.0 mode=0.0
row quant_thr_err, met on the schematic: 1.47385 mV (at most 5) at ss_1v89_0c dcm=0.0 mode=0.0
row quant_thr_err, met on the schematic: 1.9219 mV (at most 5) at ss_1v89_70c dcm=0.0 mode=0.0
row quant_thr_err, met on the schematic: 1.00436 mV (at most 5) at ff_1v71_0c dcm=0.0 mode=0.0
row quant_thr_err, met on the schematic: 1.02717 mV (at most 5) at ff_1v71_70c dcm=0.0 mode=0.0
row quant_thr_err, met on the schematic: 0.384699 mV (at most 5) at ff_1v89_0c dcm=0.0 mode=0.0
row quant_thr_err, met on the schematic: 0.553024 mV (at most 5) at ss_1v71_0c_rclow dcm=0.0 mode=0.0
row quant_thr_err, met on the schematic: 1.45875 mV (at most 5) at ff_1v89_70c_rchigh dcm=0.0 mode=0.0
```

### One quantizer slice on the clock: resolution of a 10 uV input

| corner | comparator_resolve (>= 0 ns) | stands |
|---|---|---|
| tt_1v71_0c | 231 | met |
| tt_1v71_70c | 227 | met |
| tt_1v89_0c | 239.6 | met |
| tt_1v89_70c | 233.7 | met |
| ss_1v71_70c | 186.1 | met |
| ss_1v89_0c | 201.7 | met |
| ss_1v89_70c | 194.8 | met |
| ff_1v71_0c | 268 | met |
| ff_1v71_70c | 264.1 | met |
| ff_1v89_0c | 274.1 | met |
| ss_1v71_0c_rclow | 262.6 | met |
| ff_1v89_70c_rchigh | 194.1 | met |

Jobs: `signoff sim crossings/crossings.toml comparator --corner tt_1v71_0c --samples 0 -j 1 --out build/crossings/comparator/tt_1v71_0c/run`, and the same at the other 11 corners. What signoff printed about the rows of this table, and any error:

```
row comparator_resolve, met on the schematic: 230.96 ns (at least 0) at tt_1v71_0c
row comparator_resolve, met on the schematic: 226.98 ns (at least 0) at tt_1v71_70c
row comparator_resolve, met on the schematic: 239.613 ns (at least 0) at tt_1v89_0c
row comparator_resolve, met on the schematic: 233.721 ns (at least 0) at tt_1v89_70c
row comparator_resolve, met on the schematic: 186.092 ns (at least 0) at ss_1v71_70c
row comparator_resolve, met on the schematic: 201.714 ns (at least 0) at ss_1v89_0c
row comparator_resolve, met on the schematic: 194.823 ns (at least 0) at ss_1v89_70c
row comparator_resolve, met on the schematic: 267.951 ns (at least 0) at ff_1v71_0c
row comparator_resolve, met on the schematic: 264.074 ns (at least 0) at ff_1v71_70c
row comparator_resolve, met on the schematic: 274.146 ns (at least 0) at ff_1v89_0c
row comparator_resolve, met on the schematic: 262.64 ns (at least 0) at ss_1v71_0c_rclow
row comparator_resolve, met on the schematic: 194.134 ns (at least 0) at ff_1v89_70c_rchigh
```

### Bias start-up from a supply ramp

| corner | startup_bias (<= 20 us) | stands |
|---|---|---|
| tt_1v71_0c | 1.688 | met |
| tt_1v71_70c | 1.745 | met |
| tt_1v89_0c | 0.9685 | met |
| tt_1v89_70c | 1.21 | met |
| ss_1v71_70c | 1.7 | met |
| ss_1v89_0c | 1.769 | met |
| ss_1v89_70c | 1.294 | met |
| ff_1v71_0c | 1.741 | met |
| ff_1v71_70c | 2.304 | met |
| ff_1v89_0c | 1.062 | met |
| ss_1v71_0c_rclow | 1.65 | met |
| ff_1v89_70c_rchigh | 1.343 | met |

Jobs: `signoff sim crossings/crossings.toml startup --corner tt_1v71_0c --samples 0 -j 1 --out build/crossings/startup/tt_1v71_0c/run`, and the same at the other 11 corners. What signoff printed about the rows of this table, and any error:

```
row startup_bias, met on the schematic: 1.68798 us (at most 20) at tt_1v71_0c
row startup_bias, met on the schematic: 1.74472 us (at most 20) at tt_1v71_70c
row startup_bias, met on the schematic: 0.968476 us (at most 20) at tt_1v89_0c
row startup_bias, met on the schematic: 1.20958 us (at most 20) at tt_1v89_70c
row startup_bias, met on the schematic: 1.69978 us (at most 20) at ss_1v71_70c
row startup_bias, met on the schematic: 1.76875 us (at most 20) at ss_1v89_0c
row startup_bias, met on the schematic: 1.29387 us (at most 20) at ss_1v89_70c
row startup_bias, met on the schematic: 1.74146 us (at most 20) at ff_1v71_0c
row startup_bias, met on the schematic: 2.30426 us (at most 20) at ff_1v71_70c
row startup_bias, met on the schematic: 1.06209 us (at most 20) at ff_1v89_0c
row startup_bias, met on the schematic: 1.64955 us (at most 20) at ss_1v71_0c_rclow
row startup_bias, met on the schematic: 1.34283 us (at most 20) at ff_1v89_70c_rchigh
```

### The ladder (extracted) under the quantizer

| corner | ladder_thr_err (<= 1 mV) | stands |
|---|---|---|
| tt_1v71_0c | 0.3476 | met |
| tt_1v71_70c | 0.3725 | met |
| tt_1v89_0c | 0.332 | met |
| tt_1v89_70c | 0.3566 | met |
| ss_1v71_70c | 0.7547 | met |
| ss_1v89_0c | 0.7005 | met |
| ss_1v89_70c | 0.7275 | met |
| ff_1v71_0c | 0.1649 | met |
| ff_1v71_70c | 0.1726 | met |
| ff_1v89_0c | 0.1346 | met |
| ss_1v71_0c_rclow | 0.1449 | met |
| ff_1v89_70c_rchigh | 0.6515 | met |

Jobs: `signoff sim crossings/crossings.toml ladder --corner tt_1v71_0c --samples 0 -j 1 --out build/crossings/ladder/tt_1v71_0c/run`, and the same at the other 11 corners. What signoff printed about the rows of this table, and any error:

```
row ladder_thr_err, met on the schematic: 0.3476164 mV (at most 1) at tt_1v71_0c
row ladder_thr_err, met on the schematic: 0.3724614 mV (at most 1) at tt_1v71_70c
row ladder_thr_err, met on the schematic: 0.3320166 mV (at most 1) at tt_1v89_0c
row ladder_thr_err, met on the schematic: 0.3566433 mV (at most 1) at tt_1v89_70c
row ladder_thr_err, met on the schematic: 0.7547248 mV (at most 1) at ss_1v71_70c
row ladder_thr_err, met on the schematic: 0.7004844 mV (at most 1) at ss_1v89_0c
row ladder_thr_err, met on the schematic: 0.7275061 mV (at most 1) at ss_1v89_70c
row ladder_thr_err, met on the schematic: 0.1649169 mV (at most 1) at ff_1v71_0c
row ladder_thr_err, met on the schematic: 0.17263 mV (at most 1) at ff_1v71_70c
row ladder_thr_err, met on the schematic: 0.1345639 mV (at most 1) at ff_1v89_0c
row ladder_thr_err, met on the schematic: 0.1448624 mV (at most 1) at ss_1v71_0c_rclow
row ladder_thr_err, met on the schematic: 0.6515322 mV (at most 1) at ff_1v89_70c_rchigh
```

### One transfer of the first integrator

| corner | int1_step (<= 0.05 %FS) | int1_coef (>= -0.5 and <= 0.5 %) | stands |
|---|---|---|---|
| tt_1v71_0c | 0.003693 | -0.02023 | met |
| tt_1v71_70c | 0.003401 | -0.03259 | met |
| tt_1v89_0c | 0.003334 | -0.0182 | met |
| tt_1v89_70c | 0.003715 | -0.02499 | met |
| ss_1v71_70c | 0.009616 | -0.01315 | met |
| ss_1v89_0c | 0.003256 | -0.01128 | met |
| ss_1v89_70c | 0.009365 | -0.00974 | met |
| ff_1v71_0c | 0.00316 | -0.03061 | met |
| ff_1v71_70c | 0.004675 | -0.04493 | met |
| ff_1v89_0c | 0.004906 | -0.02439 | met |
| ss_1v71_0c_rclow | 0.00711 | -0.01667 | met |
| ff_1v89_70c_rchigh | 0.005925 | -0.03965 | met |

Jobs: `signoff sim crossings/crossings.toml int1_step --corner tt_1v71_0c --samples 0 -j 1 --out build/crossings/int1_step/tt_1v71_0c/run`, and the same at the other 11 corners. What signoff printed about the rows of this table, and any error:

```
row int1_step, met on the schematic: 0.003692977 %FS (at most 0.05) at tt_1v71_0c
row int1_coef, met on the schematic: -0.02023 % (at least -0.5, at most 0.5) at tt_1v71_0c
row int1_step, met on the schematic: 0.003401108 %FS (at most 0.05) at tt_1v71_70c
row int1_coef, met on the schematic: -0.03259 % (at least -0.5, at most 0.5) at tt_1v71_70c
row int1_step, met on the schematic: 0.003333988 %FS (at most 0.05) at tt_1v89_0c
row int1_coef, met on the schematic: -0.0182 % (at least -0.5, at most 0.5) at tt_1v89_0c
row int1_step, met on the schematic: 0.003714597 %FS (at most 0.05) at tt_1v89_70c
row int1_coef, met on the schematic: -0.02499 % (at least -0.5, at most 0.5) at tt_1v89_70c
row int1_step, met on the schematic: 0.009616229 %FS (at most 0.05) at ss_1v71_70c
row int1_coef, met on the schematic: -0.01315 % (at least -0.5, at most 0.5) at ss_1v71_70c
row int1_step, met on the schematic: 0.003256195 %FS (at most 0.05) at ss_1v89_0c
row int1_coef, met on the schematic: -0.01128 % (at least -0.5, at most 0.5) at ss_1v89_0c
row int1_step, met on the schematic: 0.009364509 %FS (at most 0.05) at ss_1v89_70c
row int1_coef, met on the schematic: -0.00974 % (at least -0.5, at most 0.5) at ss_1v89_70c
row int1_step, met on the schematic: 0.003159528 %FS (at most 0.05) at ff_1v71_0c
row int1_coef, met on the schematic: -0.03061 % (at least -0.5, at most 0.5) at ff_1v71_0c
row int1_step, met on the schematic: 0.004674906 %FS (at most 0.05) at ff_1v71_70c
row int1_coef, met on the schematic: -0.04493 % (at least -0.5, at most 0.5) at ff_1v71_70c
row int1_step, met on the schematic: 0.004905945 %FS (at most 0.05) at ff_1v89_0c
row int1_coef, met on the schematic: -0.02439 % (at least -0.5, at most 0.5) at ff_1v89_0c
row int1_step, met on the schematic: 0.007109818 %FS (at most 0.05) at ss_1v71_0c_rclow
row int1_coef, met on the schematic: -0.01667 % (at least -0.5, at most 0.5) at ss_1v71_0c_rclow
row int1_step, met on the schematic: 0.005924651 %FS (at most 0.05) at ff_1v89_70c_rchigh
row int1_coef, met on the schematic: -0.03965 % (at least -0.5, at most 0.5) at ff_1v89_70c_rchigh
```

### One transfer of the second integrator

| corner | int2_coef_dac (>= -0.5 and <= 0.5 %) | int2_coef_v1 (>= -0.5 and <= 0.5 %) | int2_swing (>= -0.5 and <= 0.5 %) | stands |
|---|---|---|---|---|
| tt_1v71_0c | -0.1296 | -0.1217 | -0.02324 | met |
| tt_1v71_70c | -0.1629 | -0.1377 | -0.04984 | met |
| tt_1v89_0c | -0.1137 | -0.1134 | -0.01245 | met |
| tt_1v89_70c | -0.1404 | -0.1313 | -0.02464 | met |
| ss_1v71_70c | -0.1123 | -0.1027 | -0.03026 | met |
| ss_1v89_0c | -0.07766 | -0.08032 | -0.0185 | met |
| ss_1v89_70c | -0.09749 | -0.09506 | -0.0201 | met |
| ff_1v71_0c | -0.1982 | -0.1616 | -0.03941 | met |
| ff_1v71_70c | -0.2475 | -0.1936 | -0.09532 | met |
| ff_1v89_0c | -0.1731 | -0.1634 | -0.02729 | met |
| ss_1v71_0c_rclow | -0.1058 | -0.103 | -0.02637 | met |
| ff_1v89_70c_rchigh | -0.2403 | -0.2289 | -0.03092 | met |

Jobs: `signoff sim crossings/crossings.toml int2_step --corner tt_1v71_0c --samples 0 -j 1 --out build/crossings/int2_step/tt_1v71_0c/run`, and the same at the other 11 corners. What signoff printed about the rows of this table, and any error:

```
row int2_coef_dac, met on the schematic: -0.129575 % (at least -0.5, at most 0.5) at tt_1v71_0c
row int2_coef_v1, met on the schematic: -0.121715 % (at least -0.5, at most 0.5) at tt_1v71_0c
row int2_swing, met on the schematic: -0.02324177 % (at least -0.5, at most 0.5) at tt_1v71_0c
row int2_coef_dac, met on the schematic: -0.162905 % (at least -0.5, at most 0.5) at tt_1v71_70c
row int2_coef_v1, met on the schematic: -0.1377 % (at least -0.5, at most 0.5) at tt_1v71_70c
row int2_swing, met on the schematic: -0.04983823 % (at least -0.5, at most 0.5) at tt_1v71_70c
row int2_coef_dac, met on the schematic: -0.11368 % (at least -0.5, at most 0.5) at tt_1v89_0c
row int2_coef_v1, met on the schematic: -0.113375 % (at least -0.5, at most 0.5) at tt_1v89_0c
row int2_swing, met on the schematic: -0.01245429 % (at least -0.5, at most 0.5) at tt_1v89_0c
row int2_coef_dac, met on the schematic: -0.14035 % (at least -0.5, at most 0.5) at tt_1v89_70c
row int2_coef_v1, met on the schematic: -0.131335 % (at least -0.5, at most 0.5) at tt_1v89_70c
row int2_swing, met on the schematic: -0.0246361 % (at least -0.5, at most 0.5) at tt_1v89_70c
row int2_coef_dac, met on the schematic: -0.11234 % (at least -0.5, at most 0.5) at ss_1v71_70c
row int2_coef_v1, met on the schematic: -0.102725 % (at least -0.5, at most 0.5) at ss_1v71_70c
row int2_swing, met on the schematic: -0.03026457 % (at least -0.5, at most 0.5) at ss_1v71_70c
row int2_coef_dac, met on the schematic: -0.07766 % (at least -0.5, at most 0.5) at ss_1v89_0c
row int2_coef_v1, met on the schematic: -0.080325 % (at least -0.5, at most 0.5) at ss_1v89_0c
row int2_swing, met on the schematic: -0.01849982 % (at least -0.5, at most 0.5) at ss_1v89_0c
row int2_coef_dac, met on the schematic: -0.097495 % (at least -0.5, at most 0.5) at ss_1v89_70c
row int2_coef_v1, met on the schematic: -0.095065 % (at least -0.5, at most 0.5) at ss_1v89_70c
row int2_swing, met on the schematic: -0.02010429 % (at least -0.5, at most 0.5) at ss_1v89_70c
row int2_coef_dac, met on the schematic: -0.198245 % (at least -0.5, at most 0.5) at ff_1v71_0c
row int2_coef_v1, met on the schematic: -0.16164 % (at least -0.5, at most 0.5) at ff_1v71_0c
row int2_swing, met on the schematic: -0.03941169 % (at least -0.5, at most 0.5) at ff_1v71_0c
row int2_coef_dac, met on the schematic: -0.247545 % (at least -0.5, at most 0.5) at ff_1v71_70c
row int2_coef_v1, met on the schematic: -0.193565 % (at least -0.5, at most 0.5) at ff_1v71_70c
row int2_swing, met on the schematic: -0.09532471 % (at least -0.5, at most 0.5) at ff_1v71_70c
row int2_coef_dac, met on the schematic: -0.173105 % (at least -0.5, at most 0.5) at ff_1v89_0c
row int2_coef_v1, met on the schematic: -0.16339 % (at least -0.5, at most 0.5) at ff_1v89_0c
row int2_swing, met on the schematic: -0.02728779 % (at least -0.5, at most 0.5) at ff_1v89_0c
row int2_coef_dac, met on the schematic: -0.10583 % (at least -0.5, at most 0.5) at ss_1v71_0c_rclow
row int2_coef_v1, met on the schematic: -0.102995 % (at least -0.5, at most 0.5) at ss_1v71_0c_rclow
row int2_swing, met on the schematic: -0.02636668 % (at least -0.5, at most 0.5) at ss_1v71_0c_rclow
row int2_coef_dac, met on the schematic: -0.240335 % (at least -0.5, at most 0.5) at ff_1v89_70c_rchigh
row int2_coef_v1, met on the schematic: -0.228885 % (at least -0.5, at most 0.5) at ff_1v89_70c_rchigh
row int2_swing, met on the schematic: -0.03091552 % (at least -0.5, at most 0.5) at ff_1v89_70c_rchigh
```

### OTA1 in its integrator

| corner | ota1_gain (>= 50 dB) | ota1_ugb (>= 8 MHz) | ota1_pm (>= 60 deg) | ota1_cm_pm (>= 45 deg) | ota1_out_cm_phi2 (>= 0.8 and <= 1 V) | ota1_out_cm_phi1 (>= 0.8 and <= 1 V) | ota1_noise (<= 7 uVrms) | stands |
|---|---|---|---|---|---|---|---|---|
| tt_1v71_0c | 75.58 | 17.13 | 83.86 | 81.93 | 0.8933 | 0.8912 | 4.154 | met |
| tt_1v71_70c | 72.89 | 13.98 | 86.93 | 84.72 | 0.9113 | 0.9091 | 5.084 | met |
| tt_1v89_0c | 77.07 | 17.38 | 84.14 | 86.16 | 0.8933 | 0.8901 | 4.14 | met |
| tt_1v89_70c | 74.47 | 14.22 | 85.16 | 85.81 | 0.9111 | 0.9078 | 5.067 | met |
| ss_1v71_70c | 74.88 | 13.14 | 86.82 | 83.73 | 0.8991 | 0.8968 | 4.802 | met |
| ss_1v89_0c | 78.78 | 16.43 | 84.15 | 86.48 | 0.8786 | 0.8755 | 3.865 | met |
| ss_1v89_70c | 76.44 | 13.26 | 85.76 | 85.79 | 0.8987 | 0.8955 | 4.787 | met |
| ff_1v71_0c | 73.3 | 18.64 | 85.62 | 84.25 | 0.9061 | 0.904 | 4.419 | met |
| ff_1v71_70c | 70.23 | 15.59 | 86.08 | 85.45 | 0.9229 | 0.9208 | 5.328 | met |
| ff_1v89_0c | 74.81 | 19.06 | 83.92 | 86.19 | 0.9062 | 0.9029 | 4.402 | met |
| ss_1v71_0c_rclow | 76.9 | 28.43 | 81.48 | 80.54 | 0.8847 | 0.8829 | 3.771 | met |
| ff_1v89_70c_rchigh | 70.58 | 8.888 | 85.37 | 84.79 | 0.9182 | 0.9147 | 5.879 | met |

Jobs: `signoff sim crossings/crossings.toml ota1 --corner tt_1v71_0c --samples 0 -j 1 --out build/crossings/ota1/tt_1v71_0c/run`, and the same at the other 11 corners. What signoff printed about the rows of this table, and any error:

```
row ota1_gain, met on the schematic: 75.57887 dB (at least 50) at tt_1v71_0c
row ota1_ugb, met on the schematic: 17.12525 MHz (at least 8) at tt_1v71_0c
row ota1_pm, met on the schematic: 83.85505 deg (at least 60) at tt_1v71_0c
row ota1_cm_pm, met on the schematic: 81.9333 deg (at least 45) at tt_1v71_0c
row ota1_out_cm_phi2, met on the schematic: 0.8933392 V (at least 0.8, at most 1) at tt_1v71_0c
row ota1_out_cm_phi1, met on the schematic: 0.8912472 V (at least 0.8, at most 1) at tt_1v71_0c
row ota1_noise, met on the schematic: 4.153552 uVrms (at most 7) at tt_1v71_0c
row ota1_gain, met on the schematic: 72.89158 dB (at least 50) at tt_1v71_70c
row ota1_ugb, met on the schematic: 13.97989 MHz (at least 8) at tt_1v71_70c
row ota1_pm, met on the schematic: 86.92754 deg (at least 60) at tt_1v71_70c
row ota1_cm_pm, met on the schematic: 84.71627 deg (at least 45) at tt_1v71_70c
row ota1_out_cm_phi2, met on the schematic: 0.9113344 V (at least 0.8, at most 1) at tt_1v71_70c
row ota1_out_cm_phi1, met on the schematic: 0.9091002 V (at least 0.8, at most 1) at tt_1v71_70c
row ota1_noise, met on the schematic: 5.084053 uVrms (at most 7) at tt_1v71_70c
row ota1_gain, met on the schematic: 77.06666 dB (at least 50) at tt_1v89_0c
row ota1_ugb, met on the schematic: 17.38196 MHz (at least 8) at tt_1v89_0c
row ota1_pm, met on the schematic: 84.13579 deg (at least 60) at tt_1v89_0c
row ota1_cm_pm, met on the schematic: 86.1608 deg (at least 45) at tt_1v89_0c
row ota1_out_cm_phi2, met on the schematic: 0.8932743 V (at least 0.8, at most 1) at tt_1v89_0c
row ota1_out_cm_phi1, met on the schematic: 0.8900717 V (at least 0.8, at most 1) at tt_1v89_0c
row ota1_noise, met on the schematic: 4.139517 uVrms (at most 7) at tt_1v89_0c
row ota1_gain, met on the schematic: 74.46707 dB (at least 50) at tt_1v89_70c
row ota1_ugb, met on the schematic: 14.2183 MHz (at least 8) at tt_1v89_70c
row ota1_pm, met on the schematic: 85.16054 deg (at least 60) at tt_1v89_70c
row ota1_cm_pm, met on the schematic: 85.80958 deg (at least 45) at tt_1v89_70c
row ota1_out_cm_phi2, met on the schematic: 0.9111025 V (at least 0.8, at most 1) at tt_1v89_70c
row ota1_out_cm_phi1, met on the schematic: 0.9078116 V (at least 0.8, at most 1) at tt_1v89_70c
row ota1_noise, met on the schematic: 5.066722 uVrms (at most 7) at tt_1v89_70c
row ota1_gain, met on the schematic: 74.88382 dB (at least 50) at ss_1v71_70c
row ota1_ugb, met on the schematic: 13.1359 MHz (at least 8) at ss_1v71_70c
row ota1_pm, met on the schematic: 86.82425 deg (at least 60) at ss_1v71_70c
row ota1_cm_pm, met on the schematic: 83.7307 deg (at least 45) at ss_1v71_70c
row ota1_out_cm_phi2, met on the schematic: 0.8990648 V (at least 0.8, at most 1) at ss_1v71_70c
row ota1_out_cm_phi1, met on the schematic: 0.8968354 V (at least 0.8, at most 1) at ss_1v71_70c
row ota1_noise, met on the schematic: 4.801602 uVrms (at most 7) at ss_1v71_70c
row ota1_gain, met on the schematic: 78.77507 dB (at least 50) at ss_1v89_0c
row ota1_ugb, met on the schematic: 16.43089 MHz (at least 8) at ss_1v89_0c
row ota1_pm, met on the schematic: 84.14741 deg (at least 60) at ss_1v89_0c
row ota1_cm_pm, met on the schematic: 86.47876 deg (at least 45) at ss_1v89_0c
row ota1_out_cm_phi2, met on the schematic: 0.8785813 V (at least 0.8, at most 1) at ss_1v89_0c
row ota1_out_cm_phi1, met on the schematic: 0.8754949 V (at least 0.8, at most 1) at ss_1v89_0c
row ota1_noise, met on the schematic: 3.864947 uVrms (at most 7) at ss_1v89_0c
row ota1_gain, met on the schematic: 76.43625 dB (at least 50) at ss_1v89_70c
row ota1_ugb, met on the schematic: 13.25901 MHz (at least 8) at ss_1v89_70c
row ota1_pm, met on the schematic: 85.75783 deg (at least 60) at ss_1v89_70c
row ota1_cm_pm, met on the schematic: 85.78953 deg (at least 45) at ss_1v89_70c
row ota1_out_cm_phi2, met on the schematic: 0.8987251 V (at least 0.8, at most 1) at ss_1v89_70c
row ota1_out_cm_phi1, met on the schematic: 0.8954852 V (at least 0.8, at most 1) at ss_1v89_70c
row ota1_noise, met on the schematic: 4.787155 uVrms (at most 7) at ss_1v89_70c
row ota1_gain, met on the schematic: 73.29533 dB (at least 50) at ff_1v71_0c
row ota1_ugb, met on the schematic: 18.64152 MHz (at least 8) at ff_1v71_0c
row ota1_pm, met on the schematic: 85.62418 deg (at least 60) at ff_1v71_0c
row ota1_cm_pm, met on the schematic: 84.2527 deg (at least 45) at ff_1v71_0c
row ota1_out_cm_phi2, met on the schematic: 0.906126 V (at least 0.8, at most 1) at ff_1v71_0c
row ota1_out_cm_phi1, met on the schematic: 0.9039761 V (at least 0.8, at most 1) at ff_1v71_0c
row ota1_noise, met on the schematic: 4.419064 uVrms (at most 7) at ff_1v71_0c
row ota1_gain, met on the schematic: 70.23492 dB (at least 50) at ff_1v71_70c
row ota1_ugb, met on the schematic: 15.59239 MHz (at least 8) at ff_1v71_70c
row ota1_pm, met on the schematic: 86.07652 deg (at least 60) at ff_1v71_70c
row ota1_cm_pm, met on the schematic: 85.4504 deg (at least 45) at ff_1v71_70c
row ota1_out_cm_phi2, met on the schematic: 0.9229441 V (at least 0.8, at most 1) at ff_1v71_70c
row ota1_out_cm_phi1, met on the schematic: 0.920776 V (at least 0.8, at most 1) at ff_1v71_70c
row ota1_noise, met on the schematic: 5.328369 uVrms (at most 7) at ff_1v71_70c
row ota1_gain, met on the schematic: 74.80513 dB (at least 50) at ff_1v89_0c
row ota1_ugb, met on the schematic: 19.05567 MHz (at least 8) at ff_1v89_0c
row ota1_pm, met on the schematic: 83.92022 deg (at least 60) at ff_1v89_0c
row ota1_cm_pm, met on the schematic: 86.19311 deg (at least 45) at ff_1v89_0c
row ota1_out_cm_phi2, met on the schematic: 0.9062123 V (at least 0.8, at most 1) at ff_1v89_0c
row ota1_out_cm_phi1, met on the schematic: 0.9028818 V (at least 0.8, at most 1) at ff_1v89_0c
row ota1_noise, met on the schematic: 4.402334 uVrms (at most 7) at ff_1v89_0c
row ota1_gain, met on the schematic: 76.89772 dB (at least 50) at ss_1v71_0c_rclow
row ota1_ugb, met on the schematic: 28.42659 MHz (at least 8) at ss_1v71_0c_rclow
row ota1_pm, met on the schematic: 81.47519 deg (at least 60) at ss_1v71_0c_rclow
row ota1_cm_pm, met on the schematic: 80.53788 deg (at least 45) at ss_1v71_0c_rclow
row ota1_out_cm_phi2, met on the schematic: 0.8846668 V (at least 0.8, at most 1) at ss_1v71_0c_rclow
row ota1_out_cm_phi1, met on the schematic: 0.8829074 V (at least 0.8, at most 1) at ss_1v71_0c_rclow
row ota1_noise, met on the schematic: 3.771405 uVrms (at most 7) at ss_1v71_0c_rclow
row ota1_gain, met on the schematic: 70.57883 dB (at least 50) at ff_1v89_70c_rchigh
row ota1_ugb, met on the schematic: 8.887676 MHz (at least 8) at ff_1v89_70c_rchigh
row ota1_pm, met on the schematic: 85.37336 deg (at least 60) at ff_1v89_70c_rchigh
row ota1_cm_pm, met on the schematic: 84.7856 deg (at least 45) at ff_1v89_70c_rchigh
row ota1_out_cm_phi2, met on the schematic: 0.9181931 V (at least 0.8, at most 1) at ff_1v89_70c_rchigh
row ota1_out_cm_phi1, met on the schematic: 0.9146825 V (at least 0.8, at most 1) at ff_1v89_70c_rchigh
row ota1_noise, met on the schematic: 5.879143 uVrms (at most 7) at ff_1v89_70c_rchigh
```

### OTA2 in its integrator

| corner | ota2_pm (>= 60 deg) | ota2_cm_pm (>= 45 deg) | ota2_out_cm_phi2 (>= 0.85 and <= 0.95 V) | ota2_out_cm_phi1 (>= 0.85 and <= 0.95 V) | stands |
|---|---|---|---|---|---|
| tt_1v71_0c | 93.73 | 92.95 | 0.903 | 0.8996 | met |
| tt_1v71_70c | 91.17 | 92.13 | 0.9187 | 0.9156 | met |
| tt_1v89_0c | 86.89 | 90.98 | 0.904 | 0.8984 | met |
| tt_1v89_70c | 87.33 | 90.8 | 0.919 | 0.9139 | met |
| ss_1v71_70c | 93.9 | 94.75 | 0.8992 | 0.8962 | met |
| ss_1v89_0c | 88.35 | 92.71 | 0.8835 | 0.8788 | met |
| ss_1v89_70c | 88.48 | 92.23 | 0.8997 | 0.8949 | met |
| ff_1v71_0c | 90.46 | 90.71 | 0.9229 | 0.9192 | met |
| ff_1v71_70c | 89.47 | 90.44 | 0.9381 | 0.9351 | met |
| ff_1v89_0c | 86.45 | 89.77 | 0.9238 | 0.9175 | met |
| ss_1v71_0c_rclow | 88.43 | 97.62 | 0.8845 | 0.8821 | met |
| ff_1v89_70c_rchigh | 86.32 | 88.45 | 0.9377 | 0.9327 | met |

Jobs: `signoff sim crossings/crossings.toml ota2 --corner tt_1v71_0c --samples 0 -j 1 --out build/crossings/ota2/tt_1v71_0c/run`, and the same at the other 11 corners. What signoff printed about the rows of this table, and any error:

```
row ota2_pm, met on the schematic: 93.73264 deg (at least 60) at tt_1v71_0c
row ota2_cm_pm, met on the schematic: 92.9472 deg (at least 45) at tt_1v71_0c
row ota2_out_cm_phi2, met on the schematic: 0.902951 V (at least 0.85, at most 0.95) at tt_1v71_0c
row ota2_out_cm_phi1, met on the schematic: 0.8996351 V (at least 0.85, at most 0.95) at tt_1v71_0c
row ota2_pm, met on the schematic: 91.17118 deg (at least 60) at tt_1v71_70c
row ota2_cm_pm, met on the schematic: 92.13424 deg (at least 45) at tt_1v71_70c
row ota2_out_cm_phi2, met on the schematic: 0.9187452 V (at least 0.85, at most 0.95) at tt_1v71_70c
row ota2_out_cm_phi1, met on the schematic: 0.9156226 V (at least 0.85, at most 0.95) at tt_1v71_70c
row ota2_pm, met on the schematic: 86.88534 deg (at least 60) at tt_1v89_0c
row ota2_cm_pm, met on the schematic: 90.97875 deg (at least 45) at tt_1v89_0c
row ota2_out_cm_phi2, met on the schematic: 0.9040179 V (at least 0.85, at most 0.95) at tt_1v89_0c
row ota2_out_cm_phi1, met on the schematic: 0.8984075 V (at least 0.85, at most 0.95) at tt_1v89_0c
row ota2_pm, met on the schematic: 87.32558 deg (at least 60) at tt_1v89_70c
row ota2_cm_pm, met on the schematic: 90.80059 deg (at least 45) at tt_1v89_70c
row ota2_out_cm_phi2, met on the schematic: 0.919043 V (at least 0.85, at most 0.95) at tt_1v89_70c
row ota2_out_cm_phi1, met on the schematic: 0.9139321 V (at least 0.85, at most 0.95) at tt_1v89_70c
row ota2_pm, met on the schematic: 93.9037 deg (at least 60) at ss_1v71_70c
row ota2_cm_pm, met on the schematic: 94.7486 deg (at least 45) at ss_1v71_70c
row ota2_out_cm_phi2, met on the schematic: 0.8991898 V (at least 0.85, at most 0.95) at ss_1v71_70c
row ota2_out_cm_phi1, met on the schematic: 0.8962101 V (at least 0.85, at most 0.95) at ss_1v71_70c
row ota2_pm, met on the schematic: 88.34717 deg (at least 60) at ss_1v89_0c
row ota2_cm_pm, met on the schematic: 92.71107 deg (at least 45) at ss_1v89_0c
row ota2_out_cm_phi2, met on the schematic: 0.883499 V (at least 0.85, at most 0.95) at ss_1v89_0c
row ota2_out_cm_phi1, met on the schematic: 0.8788034 V (at least 0.85, at most 0.95) at ss_1v89_0c
row ota2_pm, met on the schematic: 88.48348 deg (at least 60) at ss_1v89_70c
row ota2_cm_pm, met on the schematic: 92.23022 deg (at least 45) at ss_1v89_70c
row ota2_out_cm_phi2, met on the schematic: 0.8996846 V (at least 0.85, at most 0.95) at ss_1v89_70c
row ota2_out_cm_phi1, met on the schematic: 0.8948667 V (at least 0.85, at most 0.95) at ss_1v89_70c
row ota2_pm, met on the schematic: 90.45664 deg (at least 60) at ff_1v71_0c
row ota2_cm_pm, met on the schematic: 90.70529 deg (at least 45) at ff_1v71_0c
row ota2_out_cm_phi2, met on the schematic: 0.9229161 V (at least 0.85, at most 0.95) at ff_1v71_0c
row ota2_out_cm_phi1, met on the schematic: 0.9192131 V (at least 0.85, at most 0.95) at ff_1v71_0c
row ota2_pm, met on the schematic: 89.47229 deg (at least 60) at ff_1v71_70c
row ota2_cm_pm, met on the schematic: 90.44199 deg (at least 45) at ff_1v71_70c
row ota2_out_cm_phi2, met on the schematic: 0.9381042 V (at least 0.85, at most 0.95) at ff_1v71_70c
row ota2_out_cm_phi1, met on the schematic: 0.9351252 V (at least 0.85, at most 0.95) at ff_1v71_70c
row ota2_pm, met on the schematic: 86.44587 deg (at least 60) at ff_1v89_0c
row ota2_cm_pm, met on the schematic: 89.7676 deg (at least 45) at ff_1v89_0c
row ota2_out_cm_phi2, met on the schematic: 0.9237943 V (at least 0.85, at most 0.95) at ff_1v89_0c
row ota2_out_cm_phi1, met on the schematic: 0.9174847 V (at least 0.85, at most 0.95) at ff_1v89_0c
row ota2_pm, met on the schematic: 88.42513 deg (at least 60) at ss_1v71_0c_rclow
row ota2_cm_pm, met on the schematic: 97.6245 deg (at least 45) at ss_1v71_0c_rclow
row ota2_out_cm_phi2, met on the schematic: 0.8845469 V (at least 0.85, at most 0.95) at ss_1v71_0c_rclow
row ota2_out_cm_phi1, met on the schematic: 0.8820566 V (at least 0.85, at most 0.95) at ss_1v71_0c_rclow
row ota2_pm, met on the schematic: 86.32166 deg (at least 60) at ff_1v89_70c_rchigh
row ota2_cm_pm, met on the schematic: 88.45196 deg (at least 45) at ff_1v89_70c_rchigh
row ota2_out_cm_phi2, met on the schematic: 0.937695 V (at least 0.85, at most 0.95) at ff_1v89_70c_rchigh
row ota2_out_cm_phi1, met on the schematic: 0.9327358 V (at least 0.85, at most 0.95) at ff_1v89_70c_rchigh
```

### The first DAC's array (extracted, nominal)

| corner | dac1_array_level_sys (<= 0.05 %FS) | dac1_array_nonprop (<= 0.2 fF) | stands |
|---|---|---|---|
| tt_1v71_0c | 0.002879 | 0.06637 | met |
| tt_1v71_70c | 0.00288 | 0.06635 | met |
| tt_1v89_0c | 0.002879 | 0.06637 | met |
| tt_1v89_70c | 0.002879 | 0.06637 | met |
| ss_1v71_70c | 0.002479 | 0.06637 | met |
| ss_1v89_0c | 0.002484 | 0.06628 | met |
| ss_1v89_70c | 0.002479 | 0.06637 | met |
| ff_1v71_0c | 0.003367 | 0.06637 | met |
| ff_1v71_70c | 0.003379 | 0.06621 | met |
| ff_1v89_0c | 0.003367 | 0.06637 | met |
| ss_1v71_0c_rclow | 0.003367 | 0.06636 | met |
| ff_1v89_70c_rchigh | 0.002479 | 0.06637 | met |

Jobs: `signoff sim crossings/crossings.toml dac1 --corner tt_1v71_0c --samples 0 -j 1 --out build/crossings/dac1/tt_1v71_0c/run`, and the same at the other 11 corners. What signoff printed about the rows of this table, and any error:

```
(tt_1v71_0c: nothing about a row: see build/crossings/dac1/tt_1v71_0c/job.log)
(tt_1v71_70c: nothing about a row: see build/crossings/dac1/tt_1v71_70c/job.log)
(tt_1v89_0c: nothing about a row: see build/crossings/dac1/tt_1v89_0c/job.log)
(tt_1v89_70c: nothing about a row: see build/crossings/dac1/tt_1v89_70c/job.log)
(ss_1v71_70c: nothing about a row: see build/crossings/dac1/ss_1v71_70c/job.log)
(ss_1v89_0c: nothing about a row: see build/crossings/dac1/ss_1v89_0c/job.log)
(ss_1v89_70c: nothing about a row: see build/crossings/dac1/ss_1v89_70c/job.log)
(ff_1v71_0c: nothing about a row: see build/crossings/dac1/ff_1v71_0c/job.log)
(ff_1v71_70c: nothing about a row: see build/crossings/dac1/ff_1v71_70c/job.log)
(ff_1v89_0c: nothing about a row: see build/crossings/dac1/ff_1v89_0c/job.log)
(ss_1v71_0c_rclow: nothing about a row: see build/crossings/dac1/ss_1v71_0c_rclow/job.log)
(ff_1v89_70c_rchigh: nothing about a row: see build/crossings/dac1/ff_1v89_70c_rchigh/job.log)
```

### Overload at tt: 1.2 FS for 40 cycles, then 0.3 FS, judged on cycles 101-200

| corner | loop_dc (<= 0.5 %FS) | loop_wrong_side (<= 5 mV) | loop_t_hold (<= 0) | loop_v2_step (<= 20 mV) | stands |
|---|---|---|---|---|---|
| tt | 5.551e-15 | 0 | 0 | 0.5262 | met |

Jobs: `signoff sim crossings/crossings.toml loop --corner tt --samples 0 -j 1 --out build/crossings/overload/tt/run --at vin=0.3 --at vover=1.2 --at nover=40 --at nfirst=101`. What signoff printed about the rows of this table, and any error:

```
row loop_dc, met on the schematic: 5.55112e-15 %FS (at most 0.5) at tt nfirst=101.0 nover=40.0 vin=0.3 vover=1.2
row loop_wrong_side, met on the schematic: 0 mV (at most 5) at tt nfirst=101.0 nover=40.0 vin=0.3 vover=1.2
row loop_t_hold, met on the schematic: 0 (at most 0) at tt nfirst=101.0 nover=40.0 vin=0.3 vover=1.2
row loop_v2_step, met on the schematic: 0.526162 mV (at most 20) at tt nfirst=101.0 nover=40.0 vin=0.3 vover=1.2
```

