# ADAMOD at the crossings

Written by crossings/run.py (`make crossings`) from the runs below; do not edit by hand. Every figure is from the schematic, or from the extracted layout of the drawn blocks where signoff/adamod.toml gives one (the ladder and the first DAC's array), as the sign-off's are. Outside the sign-off: CI does not run these. A failure stays in this table with its reason.

### The loop at the crossings, +0.4 FS DC

| corner | loop_dc (%FS, limit 0.5) | loop_wrong_side (mV, limit 5) | power (uW, limit 450) | model_agreement (%FS, limit 0.5) | stands |
|---|---|---|---|---|---|
| tt_1v71_0c | 0.07994 | 0.3009 | 308.1 | 0.06395 | met |
| tt_1v71_70c | 0.05596 | 0 | 319.3 | 0.08793 | met |
| tt_1v89_0c | 0.07194 | 0 | 348.9 | 0.02398 | met |
| tt_1v89_70c | 0 | 0 | 361.3 | 0.03197 | met |
| ss_1v71_70c | 0.01599 | 0 | 311.4 | 0.01599 | met |
| ss_1v89_0c | 0.01599 | 0.6487 | 342.6 | 0.03197 | met |
| ss_1v89_70c | 0.04796 | 0 | 365 | 0.04796 | met |
| ff_1v71_0c | 0.03197 | 0.2676 | 336.7 | 0.07994 | met |
| ff_1v71_70c | 0.04796 | 0 | 352.7 | 0.06395 | met |
| ff_1v89_0c | 0.07994 | 2.55 | 382 | 0.07994 | met |
| ss_1v71_0c_rclow | 0.01599 | 0 | 425.7 | 0.06395 | met |
| ff_1v89_70c_rchigh | 0.04796 | 0.2585 | 278.8 | 0.07994 | met |

Run 2026-12-23: `signoff sim crossings/crossings.toml loop --corner tt_1v71_0c,tt_1v71_70c,tt_1v89_0c,tt_1v89_70c,ss_1v71_70c,ss_1v89_0c,ss_1v89_70c,ff_1v71_0c,ff_1v71_70c,ff_1v89_0c,ss_1v71_0c_rclow,ff_1v89_70c_rchigh --samples 0 -j 7 --out build/crossings/loop --at vin=0.4` (exit 0). What signoff printed of the rows:

```
loop tt_1v71_0c vin=0.4: power_uw=308.11, power_vdda_uw=278.04, power_vddd_uw=17.227, power_vrefp_uw=17.992, power_vrefn_uw=-5.146, power_vcm_uw=0.0038649, ota1_cm_c20=0.89464, ota2_cm_c20=0.90353, loop_t0=2e-06, loop_tclk=7.8125e-07, loop_vin=0.4, loop_ncyc=200, loop_vdd=1.71, loop_first=21, err_pct=0.079936, mean_fs=0.4008, cycles_used=180, clkc_delay_ns=152.97, wrong_side_mv=0.3009, wrong_side_count=1, decisions=180, codes_used=7, model_ota1_gain_db=75.579, model_ota2_gain_db=65.067, model_c1=1.0627, model_c2=0.99833, model_g1=0.99992, model_g2=0.99889, model_thr_err_max_mv=0.34003, model_v2_cm_v=0.89963 and 5 more
loop tt_1v71_70c vin=0.4: power_uw=319.26, power_vdda_uw=288.8, power_vddd_uw=17.882, power_vrefp_uw=17.643, power_vrefn_uw=-5.0566, power_vcm_uw=-0.006945, ota1_cm_c20=0.91242, ota2_cm_c20=0.9198, loop_t0=2e-06, loop_tclk=7.8125e-07, loop_vin=0.4, loop_ncyc=200, loop_vdd=1.71, loop_first=21, err_pct=0.055955, mean_fs=0.39944, cycles_used=180, clkc_delay_ns=156.94, wrong_side_mv=0, wrong_side_count=0, decisions=180, codes_used=4, model_ota1_gain_db=72.892, model_ota2_gain_db=63.159, model_c1=1.0626, model_c2=0.99792, model_g1=0.99989, model_g2=0.99861, model_thr_err_max_mv=0.3344, model_v2_cm_v=0.91562 and 5 more
loop tt_1v89_0c vin=0.4: power_uw=348.95, power_vdda_uw=314.58, power_vddd_uw=21.539, power_vrefp_uw=17.969, power_vrefn_uw=-5.1434, power_vcm_uw=0.0056342, ota1_cm_c20=0.89412, ota2_cm_c20=0.90258, loop_t0=2e-06, loop_tclk=7.8125e-07, loop_vin=0.4, loop_ncyc=200, loop_vdd=1.89, loop_first=21, err_pct=0.071942, mean_fs=0.40072, cycles_used=180, clkc_delay_ns=145.66, wrong_side_mv=0, wrong_side_count=0, decisions=180, codes_used=5, model_ota1_gain_db=77.067, model_ota2_gain_db=66.406, model_c1=1.0627, model_c2=0.99857, model_g1=0.99993, model_g2=0.99904, model_thr_err_max_mv=0.33411, model_v2_cm_v=0.89841 and 5 more
loop tt_1v89_70c vin=0.4: power_uw=361.33, power_vdda_uw=326.24, power_vddd_uw=22.525, power_vrefp_uw=17.628, power_vrefn_uw=-5.0606, power_vcm_uw=-0.0075195, ota1_cm_c20=0.91267, ota2_cm_c20=0.92062, loop_t0=2e-06, loop_tclk=7.8125e-07, loop_vin=0.4, loop_ncyc=200, loop_vdd=1.89, loop_first=21, err_pct=0, mean_fs=0.4, cycles_used=180, clkc_delay_ns=151.89, wrong_side_mv=0, wrong_side_count=0, decisions=180, codes_used=5, model_ota1_gain_db=74.468, model_ota2_gain_db=64.406, model_c1=1.0626, model_c2=0.9982, model_g1=0.99991, model_g2=0.9988, model_thr_err_max_mv=0.33883, model_v2_cm_v=0.91393 and 5 more
loop ss_1v71_70c vin=0.4: power_uw=311.41, power_vdda_uw=271.21, power_vddd_uw=28.168, power_vrefp_uw=16.843, power_vrefn_uw=-4.8115, power_vcm_uw=0.0010438, ota1_cm_c20=0.90036, ota2_cm_c20=0.9008, loop_t0=2e-06, loop_tclk=7.8125e-07, loop_vin=0.4, loop_ncyc=200, loop_vdd=1.71, loop_first=21, err_pct=0.015987, mean_fs=0.39984, cycles_used=180, clkc_delay_ns=195.74, wrong_side_mv=0, wrong_side_count=0, decisions=180, codes_used=5, model_ota1_gain_db=74.885, model_ota2_gain_db=66.358, model_c1=1.0534, model_c2=0.99856, model_g1=0.99991, model_g2=0.99904, model_thr_err_max_mv=0.34072, model_v2_cm_v=0.89621 and 5 more
loop ss_1v89_0c vin=0.4: power_uw=342.64, power_vdda_uw=297.31, power_vddd_uw=33.072, power_vrefp_uw=17.13, power_vrefn_uw=-4.8924, power_vcm_uw=0.017873, ota1_cm_c20=0.88032, ota2_cm_c20=0.88379, loop_t0=2e-06, loop_tclk=7.8125e-07, loop_vin=0.4, loop_ncyc=200, loop_vdd=1.89, loop_first=21, err_pct=0.015987, mean_fs=0.40016, cycles_used=180, clkc_delay_ns=183.09, wrong_side_mv=0.64865, wrong_side_count=2, decisions=180, codes_used=5, model_ota1_gain_db=78.777, model_ota2_gain_db=69.708, model_c1=1.0535, model_c2=0.99902, model_g1=0.99994, model_g2=0.99935, model_thr_err_max_mv=0.60151, model_v2_cm_v=0.8788 and 5 more
loop ss_1v89_70c vin=0.4: power_uw=364.99, power_vdda_uw=305.97, power_vddd_uw=46.994, power_vrefp_uw=16.843, power_vrefn_uw=-4.8166, power_vcm_uw=0.0011494, ota1_cm_c20=0.90043, ota2_cm_c20=0.90108, loop_t0=2e-06, loop_tclk=7.8125e-07, loop_vin=0.4, loop_ncyc=200, loop_vdd=1.89, loop_first=21, err_pct=0.047962, mean_fs=0.40048, cycles_used=180, clkc_delay_ns=189.7, wrong_side_mv=0, wrong_side_count=0, decisions=180, codes_used=3, model_ota1_gain_db=76.438, model_ota2_gain_db=67.62, model_c1=1.0535, model_c2=0.99875, model_g1=0.99992, model_g2=0.99917, model_thr_err_max_mv=0.33868, model_v2_cm_v=0.89487 and 5 more
loop ff_1v71_0c vin=0.4: power_uw=336.68, power_vdda_uw=305.42, power_vddd_uw=17.389, power_vrefp_uw=19.45, power_vrefn_uw=-5.579, power_vcm_uw=-0.0042089, ota1_cm_c20=0.9069, ota2_cm_c20=0.9228, loop_t0=2e-06, loop_tclk=7.8125e-07, loop_vin=0.4, loop_ncyc=200, loop_vdd=1.71, loop_first=21, err_pct=0.031974, mean_fs=0.39968, cycles_used=180, clkc_delay_ns=117.11, wrong_side_mv=0.26756, wrong_side_count=3, decisions=180, codes_used=5, model_ota1_gain_db=73.295, model_ota2_gain_db=61.46, model_c1=1.074, model_c2=0.99747, model_g1=0.99989, model_g2=0.99831, model_thr_err_max_mv=0.32827, model_v2_cm_v=0.91921 and 5 more
loop ff_1v71_70c vin=0.4: power_uw=352.65, power_vdda_uw=320.72, power_vddd_uw=18.359, power_vrefp_uw=19.06, power_vrefn_uw=-5.4751, power_vcm_uw=-0.014532, ota1_cm_c20=0.92415, ota2_cm_c20=0.9397, loop_t0=2e-06, loop_tclk=7.8125e-07, loop_vin=0.4, loop_ncyc=200, loop_vdd=1.71, loop_first=21, err_pct=0.047962, mean_fs=0.39952, cycles_used=180, clkc_delay_ns=120.7, wrong_side_mv=0, wrong_side_count=0, decisions=180, codes_used=5, model_ota1_gain_db=70.234, model_ota2_gain_db=59.76, model_c1=1.0739, model_c2=0.99692, model_g1=0.99985, model_g2=0.99795, model_thr_err_max_mv=0.32874, model_v2_cm_v=0.93512 and 5 more
loop ff_1v89_0c vin=0.4: power_uw=382.02, power_vdda_uw=346.23, power_vddd_uw=21.933, power_vrefp_uw=19.444, power_vrefn_uw=-5.586, power_vcm_uw=-0.0045161, ota1_cm_c20=0.90823, ota2_cm_c20=0.9272, loop_t0=2e-06, loop_tclk=7.8125e-07, loop_vin=0.4, loop_ncyc=200, loop_vdd=1.89, loop_first=21, err_pct=0.079936, mean_fs=0.3992, cycles_used=180, clkc_delay_ns=112.01, wrong_side_mv=2.5501, wrong_side_count=5, decisions=180, codes_used=5, model_ota1_gain_db=74.805, model_ota2_gain_db=62.749, model_c1=1.0741, model_c2=0.99782, model_g1=0.99991, model_g2=0.99855, model_thr_err_max_mv=0.31965, model_v2_cm_v=0.91748 and 5 more
loop ss_1v71_0c_rclow vin=0.4: power_uw=425.73, power_vdda_uw=391.55, power_vddd_uw=20.181, power_vrefp_uw=19.56, power_vrefn_uw=-5.5772, power_vcm_uw=0.0079187, ota1_cm_c20=0.88557, ota2_cm_c20=0.88412, loop_t0=2e-06, loop_tclk=7.8125e-07, loop_vin=0.4, loop_ncyc=200, loop_vdd=1.71, loop_first=21, err_pct=0.015987, mean_fs=0.39984, cycles_used=180, clkc_delay_ns=119.79, wrong_side_mv=0, wrong_side_count=0, decisions=180, codes_used=5, model_ota1_gain_db=76.898, model_ota2_gain_db=67.66, model_c1=1.0741, model_c2=0.99876, model_g1=0.99993, model_g2=0.99917, model_thr_err_max_mv=0.33896, model_v2_cm_v=0.88206 and 5 more
loop ff_1v89_70c_rchigh vin=0.4: power_uw=278.81, power_vdda_uw=243.18, power_vddd_uw=23.726, power_vrefp_uw=16.748, power_vrefn_uw=-4.8284, power_vcm_uw=-0.016396, ota1_cm_c20=0.92004, ota2_cm_c20=0.94081, loop_t0=2e-06, loop_tclk=7.8125e-07, loop_vin=0.4, loop_ncyc=200, loop_vdd=1.89, loop_first=21, err_pct=0.047962, mean_fs=0.39952, cycles_used=180, clkc_delay_ns=192, wrong_side_mv=0.25853, wrong_side_count=1, decisions=180, codes_used=5, model_ota1_gain_db=70.58, model_ota2_gain_db=59.306, model_c1=1.0533, model_c2=0.99676, model_g1=0.99985, model_g2=0.99784, model_thr_err_max_mv=0.33823, model_v2_cm_v=0.93274 and 5 more
row model_agreement, met on the schematic: 0.0879297 %FS (at most 0.5) at tt_1v71_70c vin=0.4; 12 values from 0.015987 to 0.08793
row power, met on the schematic: 425.726 uW (at most 450) at ss_1v71_0c_rclow vin=0.4; 12 values from 278.81 to 425.73
row loop_dc, met on the schematic: 0.0799361 %FS (at most 0.5) at tt_1v71_0c vin=0.4; 12 values from 0 to 0.079936
row loop_dc_typical, met on the schematic: 0.0799361 %FS (at most 0.5) at tt_1v71_0c vin=0.4; 12 values from 0 to 0.079936
row loop_wrong_side, met on the schematic: 2.55012 mV (at most 5) at ff_1v89_0c vin=0.4; 12 values from 0 to 2.5501
row loop_wrong_side_typical, met on the schematic: 2.55012 mV (at most 5) at ff_1v89_0c vin=0.4; 12 values from 0 to 2.5501
```

### Overload at tt: 1.2 FS for 40 cycles, then 0.3 FS, judged on cycles 101-200

| corner | loop_dc (%FS, limit 0.5) | loop_wrong_side (mV, limit 5) | stands |
|---|---|---|---|
| tt | 0.08633 | 0 | met |

Run 2026-12-23: `signoff sim crossings/crossings.toml loop --corner tt --samples 0 -j 1 --out build/crossings/overload --at vin=0.3 --at vover=1.2 --at nover=40 --at nfirst=101` (exit 1). What signoff printed of the rows:

```
loop tt nfirst=101.0 nover=40.0 vin=0.3 vover=1.2: power_uw=327.17, power_vdda_uw=294.98, power_vddd_uw=19.608, power_vrefp_uw=17.633, power_vrefn_uw=-5.0471, power_vcm_uw=-0.001453, ota1_cm_c20=0.87478, ota2_cm_c20=0.87483, loop_t0=2e-06, loop_tclk=7.8125e-07, loop_vin=0.3, loop_ncyc=200, loop_vdd=1.8, loop_first=101, err_pct=0.086331, mean_fs=0.30086, cycles_used=100, clkc_delay_ns=150.24, wrong_side_mv=0, wrong_side_count=0, decisions=100, codes_used=4
row model_agreement, not measured: 1 of 1 runs gave no value: at tt nfirst=101.0 nover=40.0 vin=0.3 vover=1.2, no line 'model_gap_pct = number' was printed (only: power_uw, power_vdda_uw, power_vddd_uw, power_vrefp_uw, power_vrefn_uw, power_vcm_uw, ota1_cm_c20, ota2_cm_c20 and 14 more); see build/crossings/overload/spec/loop/tt_nfirst_101.0_nover_40.0_vin_0.3_vover_1.2/command.log
row power, met on the schematic: 327.168 uW (at most 450) at tt nfirst=101.0 nover=40.0 vin=0.3 vover=1.2
row loop_dc, met on the schematic: 0.0863309 %FS (at most 0.5) at tt nfirst=101.0 nover=40.0 vin=0.3 vover=1.2
row loop_dc_typical, met on the schematic: 0.0863309 %FS (at most 0.5) at tt nfirst=101.0 nover=40.0 vin=0.3 vover=1.2
row loop_wrong_side, met on the schematic: 0 mV (at most 5) at tt nfirst=101.0 nover=40.0 vin=0.3 vover=1.2
row loop_wrong_side_typical, met on the schematic: 0 mV (at most 5) at tt nfirst=101.0 nover=40.0 vin=0.3 vover=1.2
```

