# ADAMOD at the crossings

Written by crossings/run.py (`make crossings`) from the runs below; do not edit by hand. Every figure is from the schematic, or from the extracted layout of the drawn blocks where signoff/adamod.toml gives one (the ladder and the first DAC's array), as the sign-off's are. Outside the sign-off: CI does not run these. A failure stays in this table with its reason.

### The loop at the crossings, +0.4 FS DC

| corner | loop_dc (%FS, limit 0.5) | loop_wrong_side (mV, limit 5) | power (uW, limit 450) | model_agreement (%FS, limit 0.5) | stands |
|---|---|---|---|---|---|
| tt_1v71_0c | not run | not run | not run | not run | not run |
| tt_1v71_70c | no value | no value | no value | no value | FAILED |
| tt_1v89_0c | no value | no value | no value | no value | FAILED |
| tt_1v89_70c | no value | no value | no value | no value | FAILED |
| ss_1v71_70c | not run | not run | not run | not run | not run |
| ss_1v89_0c | no value | no value | no value | no value | FAILED |
| ss_1v89_70c | no value | no value | no value | no value | FAILED |
| ff_1v71_0c | no value | no value | no value | no value | FAILED |
| ff_1v71_70c | not run | not run | not run | not run | not run |
| ff_1v89_0c | no value | no value | no value | no value | FAILED |
| ss_1v71_0c_rclow | not run | not run | not run | not run | not run |
| ff_1v89_70c_rchigh | not run | not run | not run | not run | not run |

Run 2026-12-23: `signoff sim crossings/crossings.toml loop --corner tt_1v71_70c,tt_1v89_0c,tt_1v89_70c,ss_1v89_0c,ss_1v89_70c,ff_1v71_0c,ff_1v89_0c --samples 0 -j 7 --out build/crossings/loop --at vin=0.4` (exit 1). What signoff printed of the rows:

```
loop tt_1v71_70c vin=0.4: power_uw=319.26, power_vdda_uw=288.8, power_vddd_uw=17.882, power_vrefp_uw=17.643, power_vrefn_uw=-5.0566, power_vcm_uw=-0.006945, ota1_cm_c20=0.91242, ota2_cm_c20=0.9198, loop_t0=2e-06, loop_tclk=7.8125e-07, loop_vin=0.4, loop_ncyc=200, loop_vdd=1.71, loop_first=21, err_pct=0.055955, mean_fs=0.39944, cycles_used=180, clkc_delay_ns=156.94, wrong_side_mv=0, wrong_side_count=0, decisions=180, codes_used=4, model_ota1_gain_db=72.892, model_ota2_gain_db=63.159, model_c1=1.0626, model_c2=0.99792, model_g1=0.99989, model_g2=0.99861, model_thr_err_max_mv=0.24186, model_v2_cm_v=0.91562 and 5 more
loop tt_1v89_0c vin=0.4: power_uw=348.95, power_vdda_uw=314.58, power_vddd_uw=21.539, power_vrefp_uw=17.969, power_vrefn_uw=-5.1434, power_vcm_uw=0.0056342, ota1_cm_c20=0.89412, ota2_cm_c20=0.90258, loop_t0=2e-06, loop_tclk=7.8125e-07, loop_vin=0.4, loop_ncyc=200, loop_vdd=1.89, loop_first=21, err_pct=0.071942, mean_fs=0.40072, cycles_used=180, clkc_delay_ns=145.66, wrong_side_mv=0, wrong_side_count=0, decisions=180, codes_used=5, model_ota1_gain_db=77.067, model_ota2_gain_db=66.406, model_c1=1.0627, model_c2=0.99857, model_g1=0.99993, model_g2=0.99904, model_thr_err_max_mv=0.24203, model_v2_cm_v=0.89841 and 5 more
loop tt_1v89_70c vin=0.4: the command of bench loop exited with 1: measure.thresholds.QuantError: slice 7: no bracket: every decision is 1; see build/crossings/loop/spec/loop/tt_1v89_70c_vin_0.4/command.log
loop ss_1v89_0c vin=0.4: power_uw=342.64, power_vdda_uw=297.31, power_vddd_uw=33.072, power_vrefp_uw=17.13, power_vrefn_uw=-4.8924, power_vcm_uw=0.017873, ota1_cm_c20=0.88032, ota2_cm_c20=0.88379, loop_t0=2e-06, loop_tclk=7.8125e-07, loop_vin=0.4, loop_ncyc=200, loop_vdd=1.89, loop_first=21, err_pct=0.015987, mean_fs=0.40016, cycles_used=180, clkc_delay_ns=183.09, wrong_side_mv=0.64865, wrong_side_count=2, decisions=180, codes_used=5, model_ota1_gain_db=78.777, model_ota2_gain_db=69.708, model_c1=1.0535, model_c2=0.99902, model_g1=0.99994, model_g2=0.99935, model_thr_err_max_mv=0.24187, model_v2_cm_v=0.8788 and 5 more
loop ss_1v89_70c vin=0.4: the command of bench loop exited with 1: measure.thresholds.QuantError: slice 7: no bracket: every decision is 0; see build/crossings/loop/spec/loop/ss_1v89_70c_vin_0.4/command.log
loop ff_1v71_0c vin=0.4: power_uw=336.68, power_vdda_uw=305.42, power_vddd_uw=17.389, power_vrefp_uw=19.45, power_vrefn_uw=-5.579, power_vcm_uw=-0.0042089, ota1_cm_c20=0.9069, ota2_cm_c20=0.9228, loop_t0=2e-06, loop_tclk=7.8125e-07, loop_vin=0.4, loop_ncyc=200, loop_vdd=1.71, loop_first=21, err_pct=0.031974, mean_fs=0.39968, cycles_used=180, clkc_delay_ns=117.11, wrong_side_mv=0.26756, wrong_side_count=3, decisions=180, codes_used=5, model_ota1_gain_db=73.295, model_ota2_gain_db=61.46, model_c1=1.074, model_c2=0.99747, model_g1=0.99989, model_g2=0.99831, model_thr_err_max_mv=0.24191, model_v2_cm_v=0.91921 and 5 more
loop ff_1v89_0c vin=0.4: power_uw=382.02, power_vdda_uw=346.23, power_vddd_uw=21.933, power_vrefp_uw=19.444, power_vrefn_uw=-5.586, power_vcm_uw=-0.0045161, ota1_cm_c20=0.90823, ota2_cm_c20=0.9272, loop_t0=2e-06, loop_tclk=7.8125e-07, loop_vin=0.4, loop_ncyc=200, loop_vdd=1.89, loop_first=21, err_pct=0.079936, mean_fs=0.3992, cycles_used=180, clkc_delay_ns=112.01, wrong_side_mv=2.5501, wrong_side_count=5, decisions=180, codes_used=5, model_ota1_gain_db=74.805, model_ota2_gain_db=62.749, model_c1=1.0741, model_c2=0.99782, model_g1=0.99991, model_g2=0.99855, model_thr_err_max_mv=0.24207, model_v2_cm_v=0.91748 and 5 more
row model_agreement, not measured: 2 of 7 runs gave no value: at tt_1v89_70c vin=0.4, the command of bench loop exited with 1: measure.thresholds.QuantError: slice 7: no bracket: every decision is 1; see build/crossings/loop/spec/loop/tt_1v89_70c_vin_0.4/command.log
row power, not measured: 2 of 7 runs gave no value: at tt_1v89_70c vin=0.4, the command of bench loop exited with 1: measure.thresholds.QuantError: slice 7: no bracket: every decision is 1; see build/crossings/loop/spec/loop/tt_1v89_70c_vin_0.4/command.log
row loop_dc, not measured: 2 of 7 runs gave no value: at tt_1v89_70c vin=0.4, the command of bench loop exited with 1: measure.thresholds.QuantError: slice 7: no bracket: every decision is 1; see build/crossings/loop/spec/loop/tt_1v89_70c_vin_0.4/command.log
row loop_dc_typical, not measured: 2 of 7 runs gave no value: at tt_1v89_70c vin=0.4, the command of bench loop exited with 1: measure.thresholds.QuantError: slice 7: no bracket: every decision is 1; see build/crossings/loop/spec/loop/tt_1v89_70c_vin_0.4/command.log
row loop_wrong_side, not measured: 2 of 7 runs gave no value: at tt_1v89_70c vin=0.4, the command of bench loop exited with 1: measure.thresholds.QuantError: slice 7: no bracket: every decision is 1; see build/crossings/loop/spec/loop/tt_1v89_70c_vin_0.4/command.log
row loop_wrong_side_typical, not measured: 2 of 7 runs gave no value: at tt_1v89_70c vin=0.4, the command of bench loop exited with 1: measure.thresholds.QuantError: slice 7: no bracket: every decision is 1; see build/crossings/loop/spec/loop/tt_1v89_70c_vin_0.4/command.log
```

