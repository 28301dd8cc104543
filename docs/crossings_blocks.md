# ADAMOD at the crossings

Written by crossings/run.py (`make crossings`) from the jobs below; do not edit by hand. Every figure is from the schematic, or from the extracted layout of the drawn blocks where signoff/adamod.toml gives one (the ladder and the first DAC's array), as the sign-off's are. Outside the sign-off: CI does not run these. A failure stays in its table with its reason.

Written 2026-12-24 by --report from the jobs in build/crossings.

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

Jobs: `signoff sim crossings/crossings.toml comparator --corner tt_1v71_0c --samples 0 -j 1 --out build/crossings/comparator/tt_1v71_0c/run`, and the same at the other 11 corners. What signoff printed about the rows:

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

Jobs: `signoff sim crossings/crossings.toml startup --corner tt_1v71_0c --samples 0 -j 1 --out build/crossings/startup/tt_1v71_0c/run`, and the same at the other 11 corners. What signoff printed about the rows:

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

Jobs: `signoff sim crossings/crossings.toml ladder --corner tt_1v71_0c --samples 0 -j 1 --out build/crossings/ladder/tt_1v71_0c/run`, and the same at the other 11 corners. What signoff printed about the rows:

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

