# ADAMOD at the crossings

Written by crossings/run.py (`make crossings`) from the runs below; do not edit by hand. Every figure is from the schematic, or from the extracted layout of the drawn blocks where signoff/adamod.toml gives one (the ladder and the first DAC's array), as the sign-off's are. Outside the sign-off: CI does not run these. A failure stays in this table with its reason.

### The loop at the crossings, +0.4 FS DC

| corner | loop_dc (%FS, limit 0.5) | loop_wrong_side (mV, limit 5) | power (uW, limit 450) | model_agreement (%FS, limit 0.5) | stands |
|---|---|---|---|---|---|
| tt_1v71_0c | 0.09592 | 0 | 308.1 | 0.07994 | met |
| tt_1v71_70c | not run | not run | not run | not run | not run |
| tt_1v89_0c | not run | not run | not run | not run | not run |
| tt_1v89_70c | not run | not run | not run | not run | not run |
| ss_1v71_70c | 0.01599 | 0 | 311.4 | 0.01599 | met |
| ss_1v89_0c | not run | not run | not run | not run | not run |
| ss_1v89_70c | not run | not run | not run | not run | not run |
| ff_1v71_0c | not run | not run | not run | not run | not run |
| ff_1v71_70c | 0.01599 | 0.1097 | 352.6 | 5.551e-15 | met |
| ff_1v89_0c | not run | not run | not run | not run | not run |
| ss_1v71_0c_rclow | 0.03197 | 0.3546 | 425.7 | 0.07994 | met |
| ff_1v89_70c_rchigh | 0.07994 | 0.4844 | 278.7 | 0.1119 | met |

Run 2026-12-23: `signoff sim crossings/crossings.toml loop --corner ff_1v71_70c,ss_1v71_70c,ss_1v71_0c_rclow,ff_1v89_70c_rchigh,tt_1v71_0c --samples 0 -j 5 --out build/crossings/loop --at vin=0.4` (exit 0). What signoff printed of the rows:

```
loop ff_1v71_70c vin=0.4: power_uw=352.62, power_vdda_uw=320.72, power_vddd_uw=18.331, power_vrefp_uw=19.056, power_vrefn_uw=-5.4744, power_vcm_uw=-0.013568, ota1_cm_c20=0.92417, ota2_cm_c20=0.94001, loop_t0=2e-06, loop_tclk=7.8125e-07, loop_vin=0.4, loop_ncyc=200, loop_vdd=1.71, loop_first=21, err_pct=0.015987, mean_fs=0.40016, cycles_used=180, wrong_side_mv=0.10965, wrong_side_count=1, decisions=180, codes_used=5, model_ota1_gain_db=70.234, model_ota2_gain_db=59.76, model_c1=1.0739, model_c2=0.99692, model_g1=0.99985, model_g2=0.99795, model_thr_err_max_mv=0.11646, model_v2_cm_v=0.93512, model_mean_fs=0.40016 and 4 more
loop ss_1v71_70c vin=0.4: power_uw=311.41, power_vdda_uw=271.21, power_vddd_uw=28.161, power_vrefp_uw=16.845, power_vrefn_uw=-4.8112, power_vcm_uw=0.00069888, ota1_cm_c20=0.90036, ota2_cm_c20=0.90081, loop_t0=2e-06, loop_tclk=7.8125e-07, loop_vin=0.4, loop_ncyc=200, loop_vdd=1.71, loop_first=21, err_pct=0.015987, mean_fs=0.39984, cycles_used=180, wrong_side_mv=0, wrong_side_count=0, decisions=180, codes_used=5, model_ota1_gain_db=74.885, model_ota2_gain_db=66.358, model_c1=1.0534, model_c2=0.99856, model_g1=0.99991, model_g2=0.99904, model_thr_err_max_mv=0.11637, model_v2_cm_v=0.89621, model_mean_fs=0.39968 and 4 more
loop ss_1v71_0c_rclow vin=0.4: power_uw=425.73, power_vdda_uw=391.55, power_vddd_uw=20.18, power_vrefp_uw=19.561, power_vrefn_uw=-5.5772, power_vcm_uw=0.0082278, ota1_cm_c20=0.88557, ota2_cm_c20=0.88412, loop_t0=2e-06, loop_tclk=7.8125e-07, loop_vin=0.4, loop_ncyc=200, loop_vdd=1.71, loop_first=21, err_pct=0.031974, mean_fs=0.39968, cycles_used=180, wrong_side_mv=0.35462, wrong_side_count=2, decisions=180, codes_used=5, model_ota1_gain_db=76.898, model_ota2_gain_db=67.66, model_c1=1.0741, model_c2=0.99876, model_g1=0.99993, model_g2=0.99917, model_thr_err_max_mv=0.11644, model_v2_cm_v=0.88206, model_mean_fs=0.40048 and 4 more
loop ff_1v89_70c_rchigh vin=0.4: power_uw=278.66, power_vdda_uw=243.18, power_vddd_uw=23.577, power_vrefp_uw=16.743, power_vrefn_uw=-4.8241, power_vcm_uw=-0.0165, ota1_cm_c20=0.91999, ota2_cm_c20=0.94048, loop_t0=2e-06, loop_tclk=7.8125e-07, loop_vin=0.4, loop_ncyc=200, loop_vdd=1.89, loop_first=21, err_pct=0.079936, mean_fs=0.3992, cycles_used=180, wrong_side_mv=0.48438, wrong_side_count=1, decisions=180, codes_used=5, model_ota1_gain_db=70.58, model_ota2_gain_db=59.306, model_c1=1.0533, model_c2=0.99676, model_g1=0.99985, model_g2=0.99784, model_thr_err_max_mv=0.31936, model_v2_cm_v=0.93274, model_mean_fs=0.40032 and 4 more
loop tt_1v71_0c vin=0.4: power_uw=308.11, power_vdda_uw=278.04, power_vddd_uw=17.222, power_vrefp_uw=17.985, power_vrefn_uw=-5.1436, power_vcm_uw=0.0043326, ota1_cm_c20=0.89464, ota2_cm_c20=0.90354, loop_t0=2e-06, loop_tclk=7.8125e-07, loop_vin=0.4, loop_ncyc=200, loop_vdd=1.71, loop_first=21, err_pct=0.095923, mean_fs=0.40096, cycles_used=180, wrong_side_mv=0, wrong_side_count=0, decisions=180, codes_used=7, model_ota1_gain_db=75.579, model_ota2_gain_db=65.067, model_c1=1.0627, model_c2=0.99833, model_g1=0.99992, model_g2=0.99889, model_thr_err_max_mv=0.34352, model_v2_cm_v=0.89963, model_mean_fs=0.40016 and 4 more
row model_agreement, met on the schematic: 0.11191 %FS (at most 0.5) at ff_1v89_70c_rchigh vin=0.4; 5 values from 5.5511e-15 to 0.11191
row power, met on the schematic: 425.725 uW (at most 450) at ss_1v71_0c_rclow vin=0.4; 5 values from 278.66 to 425.73
row loop_dc, met on the schematic: 0.0959233 %FS (at most 0.5) at tt_1v71_0c vin=0.4; 5 values from 0.015987 to 0.095923
row loop_dc_typical, met on the schematic: 0.0959233 %FS (at most 0.5) at tt_1v71_0c vin=0.4; 5 values from 0.015987 to 0.095923
row loop_wrong_side, met on the schematic: 0.484382 mV (at most 5) at ff_1v89_70c_rchigh vin=0.4; 5 values from 0 to 0.48438
row loop_wrong_side_typical, met on the schematic: 0.484382 mV (at most 5) at ff_1v89_70c_rchigh vin=0.4; 5 values from 0 to 0.48438
```

### Overload at tt: 1.2 FS for 40 cycles, then 0.3 FS, judged on cycles 101-200

| corner | loop_dc (%FS, limit 0.5) | loop_wrong_side (mV, limit 5) | stands |
|---|---|---|---|
| tt | 0.08633 | 0 | met |

Run 2026-12-23: `signoff sim crossings/crossings.toml loop --corner tt --samples 0 -j 1 --out build/crossings/overload --at vin=0.3 --at vover=1.2 --at nover=40 --at nfirst=101` (exit 1). What signoff printed of the rows:

```
loop tt nfirst=101.0 nover=40.0 vin=0.3 vover=1.2: power_uw=327.14, power_vdda_uw=294.98, power_vddd_uw=19.586, power_vrefp_uw=17.624, power_vrefn_uw=-5.0436, power_vcm_uw=-0.0014049, ota1_cm_c20=0.87478, ota2_cm_c20=0.87487, loop_t0=2e-06, loop_tclk=7.8125e-07, loop_vin=0.3, loop_ncyc=200, loop_vdd=1.8, loop_first=101, err_pct=0.086331, mean_fs=0.29914, cycles_used=100, wrong_side_mv=0, wrong_side_count=0, decisions=100, codes_used=4
row model_agreement, not measured: 1 of 1 runs gave no value: at tt nfirst=101.0 nover=40.0 vin=0.3 vover=1.2, no line 'model_gap_pct = number' was printed (only: power_uw, power_vdda_uw, power_vddd_uw, power_vrefp_uw, power_vrefn_uw, power_vcm_uw, ota1_cm_c20, ota2_cm_c20 and 13 more); see build/crossings/overload/spec/loop/tt_nfirst_101.0_nover_40.0_vin_0.3_vover_1.2/command.log
row power, met on the schematic: 327.141 uW (at most 450) at tt nfirst=101.0 nover=40.0 vin=0.3 vover=1.2
row loop_dc, met on the schematic: 0.0863309 %FS (at most 0.5) at tt nfirst=101.0 nover=40.0 vin=0.3 vover=1.2
row loop_dc_typical, met on the schematic: 0.0863309 %FS (at most 0.5) at tt nfirst=101.0 nover=40.0 vin=0.3 vover=1.2
row loop_wrong_side, met on the schematic: 0 mV (at most 5) at tt nfirst=101.0 nover=40.0 vin=0.3 vover=1.2
row loop_wrong_side_typical, met on the schematic: 0 mV (at most 5) at tt nfirst=101.0 nover=40.0 vin=0.3 vover=1.2
```

