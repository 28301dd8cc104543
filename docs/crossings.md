# ADAMOD at the crossings

Written by crossings/run.py (`make crossings`) from the jobs below; do not edit by hand. Every figure is from the schematic, or from the extracted layout of the drawn blocks where signoff/adamod.toml gives one (the ladder and the first DAC's array), as the sign-off's are. Outside the sign-off: CI does not run these. A failure stays in its table with its reason.

Written 2026-12-24 by --report from the jobs in build/crossings. The jobs ran on commit 361ad3e (each job's job.commit), but for int2_step's: its section was written by --report from the 12 int2_step jobs of commit 9b06035 (`crossings/run.py -j 6 --only int2_step` in a clean clone, 2026-12-24; the bench's V1 coefficient taken about V2 = 0) and put in place of that bench's earlier section by hand, since the other benches' job folders were not kept; the other sections are as --report wrote them.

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
| tt_1v71_0c | 1.47 | met |
| tt_1v71_70c | 1.072 | met |
| tt_1v89_0c | 1.848 | met |
| tt_1v89_70c | 1.201 | met |
| ss_1v71_70c | 2.01 | met |
| ss_1v89_0c | 1.51 | met |
| ss_1v89_70c | 1.903 | met |
| ff_1v71_0c | 0.6678 | met |
| ff_1v71_70c | 0.6304 | met |
| ff_1v89_0c | 0.3824 | met |
| ss_1v71_0c_rclow | 0.7069 | met |
| ff_1v89_70c_rchigh | 1.903 | met |

Jobs: `signoff sim crossings/crossings.toml quant --corner tt_1v71_0c --samples 0 -j 1 --out build/crossings/quant/tt_1v71_0c/run --at mode=0 --at dcm=0`, and the same at the other 11 corners. What signoff printed about the rows of this table, and any error:

```
row quant_thr_err, met on the schematic: 1.46975 mV (at most 5) at tt_1v71_0c dcm=0.0 mode=0.0
row quant_thr_err, met on the schematic: 1.07209 mV (at most 5) at tt_1v71_70c dcm=0.0 mode=0.0
row quant_thr_err, met on the schematic: 1.84759 mV (at most 5) at tt_1v89_0c dcm=0.0 mode=0.0
row quant_thr_err, met on the schematic: 1.20108 mV (at most 5) at tt_1v89_70c dcm=0.0 mode=0.0
row quant_thr_err, met on the schematic: 2.01005 mV (at most 5) at ss_1v71_70c dcm=0.0 mode=0.0
row quant_thr_err, met on the schematic: 1.5104 mV (at most 5) at ss_1v89_0c dcm=0.0 mode=0.0
row quant_thr_err, met on the schematic: 1.90345 mV (at most 5) at ss_1v89_70c dcm=0.0 mode=0.0
row quant_thr_err, met on the schematic: 0.667795 mV (at most 5) at ff_1v71_0c dcm=0.0 mode=0.0
row quant_thr_err, met on the schematic: 0.630391 mV (at most 5) at ff_1v71_70c dcm=0.0 mode=0.0
row quant_thr_err, met on the schematic: 0.38239 mV (at most 5) at ff_1v89_0c dcm=0.0 mode=0.0
row quant_thr_err, met on the schematic: 0.706927 mV (at most 5) at ss_1v71_0c_rclow dcm=0.0 mode=0.0
row quant_thr_err, met on the schematic: 1.90316 mV (at most 5) at ff_1v89_70c_rchigh dcm=0.0 mode=0.0
```

### One quantizer slice on the clock: resolution of a 10 uV input

| corner | comparator_resolve (>= 0 ns) | stands |
|---|---|---|
| tt_1v71_0c | 231.3 | met |
| tt_1v71_70c | 227.4 | met |
| tt_1v89_0c | 239.8 | met |
| tt_1v89_70c | 234 | met |
| ss_1v71_70c | 186.6 | met |
| ss_1v89_0c | 201.9 | met |
| ss_1v89_70c | 195.1 | met |
| ff_1v71_0c | 268.3 | met |
| ff_1v71_70c | 264.5 | met |
| ff_1v89_0c | 274.3 | met |
| ss_1v71_0c_rclow | 263.2 | met |
| ff_1v89_70c_rchigh | 194.3 | met |

Jobs: `signoff sim crossings/crossings.toml comparator --corner tt_1v71_0c --samples 0 -j 1 --out build/crossings/comparator/tt_1v71_0c/run`, and the same at the other 11 corners. What signoff printed about the rows of this table, and any error:

```
row comparator_resolve, met on the schematic: 231.331 ns (at least 0) at tt_1v71_0c
row comparator_resolve, met on the schematic: 227.414 ns (at least 0) at tt_1v71_70c
row comparator_resolve, met on the schematic: 239.764 ns (at least 0) at tt_1v89_0c
row comparator_resolve, met on the schematic: 233.967 ns (at least 0) at tt_1v89_70c
row comparator_resolve, met on the schematic: 186.562 ns (at least 0) at ss_1v71_70c
row comparator_resolve, met on the schematic: 201.872 ns (at least 0) at ss_1v89_0c
row comparator_resolve, met on the schematic: 195.07 ns (at least 0) at ss_1v89_70c
row comparator_resolve, met on the schematic: 268.257 ns (at least 0) at ff_1v71_0c
row comparator_resolve, met on the schematic: 264.473 ns (at least 0) at ff_1v71_70c
row comparator_resolve, met on the schematic: 274.293 ns (at least 0) at ff_1v89_0c
row comparator_resolve, met on the schematic: 263.211 ns (at least 0) at ss_1v71_0c_rclow
row comparator_resolve, met on the schematic: 194.268 ns (at least 0) at ff_1v89_70c_rchigh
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
| tt_1v71_0c | 0.1906 | met |
| tt_1v71_70c | 0.2071 | met |
| tt_1v89_0c | 0.1735 | met |
| tt_1v89_70c | 0.2035 | met |
| ss_1v71_70c | 0.4711 | met |
| ss_1v89_0c | 0.4076 | met |
| ss_1v89_70c | 0.4291 | met |
| ff_1v71_0c | 0.05687 | met |
| ff_1v71_70c | 0.06784 | met |
| ff_1v89_0c | 0.08738 | met |
| ss_1v71_0c_rclow | 0.09366 | met |
| ff_1v89_70c_rchigh | 0.4474 | met |

Jobs: `signoff sim crossings/crossings.toml ladder --corner tt_1v71_0c --samples 0 -j 1 --out build/crossings/ladder/tt_1v71_0c/run`, and the same at the other 11 corners. What signoff printed about the rows of this table, and any error:

```
row ladder_thr_err, met on the schematic: 0.1906023 mV (at most 1) at tt_1v71_0c
row ladder_thr_err, met on the schematic: 0.2070801 mV (at most 1) at tt_1v71_70c
row ladder_thr_err, met on the schematic: 0.1734806 mV (at most 1) at tt_1v89_0c
row ladder_thr_err, met on the schematic: 0.2035454 mV (at most 1) at tt_1v89_70c
row ladder_thr_err, met on the schematic: 0.4711321 mV (at most 1) at ss_1v71_70c
row ladder_thr_err, met on the schematic: 0.4076187 mV (at most 1) at ss_1v89_0c
row ladder_thr_err, met on the schematic: 0.4291498 mV (at most 1) at ss_1v89_70c
row ladder_thr_err, met on the schematic: 0.05686674 mV (at most 1) at ff_1v71_0c
row ladder_thr_err, met on the schematic: 0.06784266 mV (at most 1) at ff_1v71_70c
row ladder_thr_err, met on the schematic: 0.08738358 mV (at most 1) at ff_1v89_0c
row ladder_thr_err, met on the schematic: 0.09365647 mV (at most 1) at ss_1v71_0c_rclow
row ladder_thr_err, met on the schematic: 0.4473547 mV (at most 1) at ff_1v89_70c_rchigh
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
| tt_1v71_0c | -0.1295 | -0.1217 | -0.02289 | met |
| tt_1v71_70c | -0.1626 | -0.1375 | -0.04879 | met |
| tt_1v89_0c | -0.1136 | -0.1128 | -0.01308 | met |
| tt_1v89_70c | -0.14 | -0.1311 | -0.02443 | met |
| ss_1v71_70c | -0.1122 | -0.1061 | -0.03173 | met |
| ss_1v89_0c | -0.07817 | -0.08013 | -0.01899 | met |
| ss_1v89_70c | -0.09731 | -0.0954 | -0.0176 | met |
| ff_1v71_0c | -0.1983 | -0.1618 | -0.03956 | met |
| ff_1v71_70c | -0.2466 | -0.1926 | -0.09261 | met |
| ff_1v89_0c | -0.1731 | -0.1648 | -0.02239 | met |
| ss_1v71_0c_rclow | -0.1058 | -0.1034 | -0.03305 | met |
| ff_1v89_70c_rchigh | -0.2391 | -0.2276 | -0.02509 | met |

Jobs: `signoff sim crossings/crossings.toml int2_step --corner tt_1v71_0c --samples 0 -j 1 --out build/crossings/int2_step/tt_1v71_0c/run`, and the same at the other 11 corners. What signoff printed about the rows of this table, and any error:

```
row int2_coef_dac, met on the schematic: -0.1295 % (at least -0.5, at most 0.5) at tt_1v71_0c
row int2_coef_v1, met on the schematic: -0.121705 % (at least -0.5, at most 0.5) at tt_1v71_0c
row int2_swing, met on the schematic: -0.02289384 % (at least -0.5, at most 0.5) at tt_1v71_0c
row int2_coef_dac, met on the schematic: -0.162595 % (at least -0.5, at most 0.5) at tt_1v71_70c
row int2_coef_v1, met on the schematic: -0.137525 % (at least -0.5, at most 0.5) at tt_1v71_70c
row int2_swing, met on the schematic: -0.04879393 % (at least -0.5, at most 0.5) at tt_1v71_70c
row int2_coef_dac, met on the schematic: -0.113585 % (at least -0.5, at most 0.5) at tt_1v89_0c
row int2_coef_v1, met on the schematic: -0.1128 % (at least -0.5, at most 0.5) at tt_1v89_0c
row int2_swing, met on the schematic: -0.01308046 % (at least -0.5, at most 0.5) at tt_1v89_0c
row int2_coef_dac, met on the schematic: -0.14003 % (at least -0.5, at most 0.5) at tt_1v89_70c
row int2_coef_v1, met on the schematic: -0.13113 % (at least -0.5, at most 0.5) at tt_1v89_70c
row int2_swing, met on the schematic: -0.02442721 % (at least -0.5, at most 0.5) at tt_1v89_70c
row int2_coef_dac, met on the schematic: -0.112165 % (at least -0.5, at most 0.5) at ss_1v71_70c
row int2_coef_v1, met on the schematic: -0.106125 % (at least -0.5, at most 0.5) at ss_1v71_70c
row int2_swing, met on the schematic: -0.03172562 % (at least -0.5, at most 0.5) at ss_1v71_70c
row int2_coef_dac, met on the schematic: -0.07817 % (at least -0.5, at most 0.5) at ss_1v89_0c
row int2_coef_v1, met on the schematic: -0.08013 % (at least -0.5, at most 0.5) at ss_1v89_0c
row int2_swing, met on the schematic: -0.01898652 % (at least -0.5, at most 0.5) at ss_1v89_0c
row int2_coef_dac, met on the schematic: -0.09731 % (at least -0.5, at most 0.5) at ss_1v89_70c
row int2_coef_v1, met on the schematic: -0.0954 % (at least -0.5, at most 0.5) at ss_1v89_70c
row int2_swing, met on the schematic: -0.01759998 % (at least -0.5, at most 0.5) at ss_1v89_70c
row int2_coef_dac, met on the schematic: -0.198265 % (at least -0.5, at most 0.5) at ff_1v71_0c
row int2_coef_v1, met on the schematic: -0.16181 % (at least -0.5, at most 0.5) at ff_1v71_0c
row int2_swing, met on the schematic: -0.03956491 % (at least -0.5, at most 0.5) at ff_1v71_0c
row int2_coef_dac, met on the schematic: -0.24657 % (at least -0.5, at most 0.5) at ff_1v71_70c
row int2_coef_v1, met on the schematic: -0.19257 % (at least -0.5, at most 0.5) at ff_1v71_70c
row int2_swing, met on the schematic: -0.09260689 % (at least -0.5, at most 0.5) at ff_1v71_70c
row int2_coef_dac, met on the schematic: -0.173055 % (at least -0.5, at most 0.5) at ff_1v89_0c
row int2_coef_v1, met on the schematic: -0.164815 % (at least -0.5, at most 0.5) at ff_1v89_0c
row int2_swing, met on the schematic: -0.0223876 % (at least -0.5, at most 0.5) at ff_1v89_0c
row int2_coef_dac, met on the schematic: -0.10577 % (at least -0.5, at most 0.5) at ss_1v71_0c_rclow
row int2_coef_v1, met on the schematic: -0.103385 % (at least -0.5, at most 0.5) at ss_1v71_0c_rclow
row int2_swing, met on the schematic: -0.03304532 % (at least -0.5, at most 0.5) at ss_1v71_0c_rclow
row int2_coef_dac, met on the schematic: -0.23912 % (at least -0.5, at most 0.5) at ff_1v89_70c_rchigh
row int2_coef_v1, met on the schematic: -0.22764 % (at least -0.5, at most 0.5) at ff_1v89_70c_rchigh
row int2_swing, met on the schematic: -0.02509144 % (at least -0.5, at most 0.5) at ff_1v89_70c_rchigh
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
| tt_1v71_0c | 90.35 | 92.95 | 0.903 | 0.8996 | met |
| tt_1v71_70c | 88.6 | 92.13 | 0.9188 | 0.9156 | met |
| tt_1v89_0c | 84.53 | 90.98 | 0.904 | 0.8984 | met |
| tt_1v89_70c | 85.34 | 90.8 | 0.919 | 0.9139 | met |
| ss_1v71_70c | 91.15 | 94.75 | 0.8992 | 0.8962 | met |
| ss_1v89_0c | 85.59 | 92.71 | 0.8835 | 0.8788 | met |
| ss_1v89_70c | 86.11 | 92.23 | 0.8997 | 0.8949 | met |
| ff_1v71_0c | 87.72 | 90.71 | 0.9229 | 0.9192 | met |
| ff_1v71_70c | 87.36 | 90.44 | 0.9381 | 0.9351 | met |
| ff_1v89_0c | 84.28 | 89.77 | 0.9238 | 0.9175 | met |
| ss_1v71_0c_rclow | 87.41 | 97.62 | 0.8845 | 0.8821 | met |
| ff_1v89_70c_rchigh | 85.08 | 90.1 | 0.9377 | 0.9327 | met |

Jobs: `signoff sim crossings/crossings.toml ota2 --corner tt_1v71_0c --samples 0 -j 1 --out build/crossings/ota2/tt_1v71_0c/run`, and the same at the other 11 corners. What signoff printed about the rows of this table, and any error:

```
row ota2_pm, met on the schematic: 90.35283 deg (at least 60) at tt_1v71_0c
row ota2_cm_pm, met on the schematic: 92.94658 deg (at least 45) at tt_1v71_0c
row ota2_out_cm_phi2, met on the schematic: 0.9029515 V (at least 0.85, at most 0.95) at tt_1v71_0c
row ota2_out_cm_phi1, met on the schematic: 0.8996351 V (at least 0.85, at most 0.95) at tt_1v71_0c
row ota2_pm, met on the schematic: 88.6034 deg (at least 60) at tt_1v71_70c
row ota2_cm_pm, met on the schematic: 92.13412 deg (at least 45) at tt_1v71_70c
row ota2_out_cm_phi2, met on the schematic: 0.9187584 V (at least 0.85, at most 0.95) at tt_1v71_70c
row ota2_out_cm_phi1, met on the schematic: 0.9156227 V (at least 0.85, at most 0.95) at tt_1v71_70c
row ota2_pm, met on the schematic: 84.52549 deg (at least 60) at tt_1v89_0c
row ota2_cm_pm, met on the schematic: 90.979 deg (at least 45) at tt_1v89_0c
row ota2_out_cm_phi2, met on the schematic: 0.9040375 V (at least 0.85, at most 0.95) at tt_1v89_0c
row ota2_out_cm_phi1, met on the schematic: 0.8984079 V (at least 0.85, at most 0.95) at tt_1v89_0c
row ota2_pm, met on the schematic: 85.34308 deg (at least 60) at tt_1v89_70c
row ota2_cm_pm, met on the schematic: 90.80058 deg (at least 45) at tt_1v89_70c
row ota2_out_cm_phi2, met on the schematic: 0.9190419 V (at least 0.85, at most 0.95) at tt_1v89_70c
row ota2_out_cm_phi1, met on the schematic: 0.9139322 V (at least 0.85, at most 0.95) at tt_1v89_70c
row ota2_pm, met on the schematic: 91.15392 deg (at least 60) at ss_1v71_70c
row ota2_cm_pm, met on the schematic: 94.74906 deg (at least 45) at ss_1v71_70c
row ota2_out_cm_phi2, met on the schematic: 0.8992121 V (at least 0.85, at most 0.95) at ss_1v71_70c
row ota2_out_cm_phi1, met on the schematic: 0.8962102 V (at least 0.85, at most 0.95) at ss_1v71_70c
row ota2_pm, met on the schematic: 85.58884 deg (at least 60) at ss_1v89_0c
row ota2_cm_pm, met on the schematic: 92.71103 deg (at least 45) at ss_1v89_0c
row ota2_out_cm_phi2, met on the schematic: 0.8834827 V (at least 0.85, at most 0.95) at ss_1v89_0c
row ota2_out_cm_phi1, met on the schematic: 0.8788033 V (at least 0.85, at most 0.95) at ss_1v89_0c
row ota2_pm, met on the schematic: 86.1096 deg (at least 60) at ss_1v89_70c
row ota2_cm_pm, met on the schematic: 92.23021 deg (at least 45) at ss_1v89_70c
row ota2_out_cm_phi2, met on the schematic: 0.8997071 V (at least 0.85, at most 0.95) at ss_1v89_70c
row ota2_out_cm_phi1, met on the schematic: 0.8948667 V (at least 0.85, at most 0.95) at ss_1v89_70c
row ota2_pm, met on the schematic: 87.71738 deg (at least 60) at ff_1v71_0c
row ota2_cm_pm, met on the schematic: 90.70527 deg (at least 45) at ff_1v71_0c
row ota2_out_cm_phi2, met on the schematic: 0.9229157 V (at least 0.85, at most 0.95) at ff_1v71_0c
row ota2_out_cm_phi1, met on the schematic: 0.9192132 V (at least 0.85, at most 0.95) at ff_1v71_0c
row ota2_pm, met on the schematic: 87.35686 deg (at least 60) at ff_1v71_70c
row ota2_cm_pm, met on the schematic: 90.44198 deg (at least 45) at ff_1v71_70c
row ota2_out_cm_phi2, met on the schematic: 0.9381042 V (at least 0.85, at most 0.95) at ff_1v71_70c
row ota2_out_cm_phi1, met on the schematic: 0.9351253 V (at least 0.85, at most 0.95) at ff_1v71_70c
row ota2_pm, met on the schematic: 84.28054 deg (at least 60) at ff_1v89_0c
row ota2_cm_pm, met on the schematic: 89.76758 deg (at least 45) at ff_1v89_0c
row ota2_out_cm_phi2, met on the schematic: 0.923794 V (at least 0.85, at most 0.95) at ff_1v89_0c
row ota2_out_cm_phi1, met on the schematic: 0.9174847 V (at least 0.85, at most 0.95) at ff_1v89_0c
row ota2_pm, met on the schematic: 87.40941 deg (at least 60) at ss_1v71_0c_rclow
row ota2_cm_pm, met on the schematic: 97.6244 deg (at least 45) at ss_1v71_0c_rclow
row ota2_out_cm_phi2, met on the schematic: 0.8845438 V (at least 0.85, at most 0.95) at ss_1v71_0c_rclow
row ota2_out_cm_phi1, met on the schematic: 0.8820566 V (at least 0.85, at most 0.95) at ss_1v71_0c_rclow
row ota2_pm, met on the schematic: 85.07724 deg (at least 60) at ff_1v89_70c_rchigh
row ota2_cm_pm, met on the schematic: 90.09796 deg (at least 45) at ff_1v89_70c_rchigh
row ota2_out_cm_phi2, met on the schematic: 0.9376948 V (at least 0.85, at most 0.95) at ff_1v89_70c_rchigh
row ota2_out_cm_phi1, met on the schematic: 0.9327356 V (at least 0.85, at most 0.95) at ff_1v89_70c_rchigh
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

