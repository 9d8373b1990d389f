# Sunlift block benches at the crossings

Written by `make crossings` (scripts/crossings.sh) on 2026-12-26; schematic netlists,
no mismatch. Each block's shortest bench ran at slow and cold at 0.8 V (slow_cold with vdd 0.8),
fast and hot at 0.6 V (fast_hot with vdd 0.6), and with the passives against the transistors
(ss 0 C with MIM and resistors high, ff 70 C with MIM and resistors low; bench/crossings.toml).
Each section is the output of one `signoff sim` run as printed, with its exit status; rows named
at typical only are printed against their limits all the same.

## pump_strength at slow_cold, vdd=0.8

```
pump_strength slow_cold vdd=0.8: iout_mean=2.3044e-05, iout_1v15=2.1176e-05, qout=1.0383e-11, qvin=-1.059e-11, qpa=-1.1433e-11, qpb=-1.1448e-11, vopen=1.2, vpre=1.2008, vrun=1.2279, vpost=1.2294, vpeak=1.2294, iout_mean_ua=23.044, iout_1v15_ua=21.176, step_mv=28.591, step_run_mv=27.115, step_end_mv=28.591, drift_mv=0.767, qout_pc=5.1915, qin_pc=16.736, qin_over_qout=3.2237, qloss_pc=1.1611, vj_fwd_max_mv=158.6, vj_rev_max_v=1.2427, vnd_fwd_max_mv=490.85, vfbb_max_mv=470.36, vsb_fwd_max_mv=490.85, vox_max_v=0.66021, v1_max_v=1.0041
row pump_current_1v15, met on the schematic: 21.17554 uA (at least 10) at slow_cold vdd=0.8
row pump_mean_current, met on the schematic: 23.04394 uA (at least 13) at slow_cold vdd=0.8
row pump_step, met on the schematic: 27.115 mV (at most 40) at slow_cold vdd=0.8
row pump_charge_ratio, met on the schematic: 3.223652 C/C (at least 3, at most 3.26) at slow_cold vdd=0.8
row pump_junction_forward, met on the schematic: 158.6048 mV (at most 300) at slow_cold vdd=0.8
row pump_switch_junction, missed on the schematic: 490.8529 mV (at most 300) at slow_cold vdd=0.8
row pump_oxide, met on the schematic: 0.6602147 V (at most 1.95) at slow_cold vdd=0.8
exit status 1
```

## pump_strength at fast_hot, vdd=0.6

```
pump_strength fast_hot vdd=0.6: iout_mean=2.053e-05, iout_1v15=1.5427e-05, qout=6.8711e-12, qvin=-6.8765e-12, qpa=-9.8914e-12, qpb=-9.8915e-12, vopen=1.1999, vpre=1.191, vrun=1.2084, vpost=1.1995, vpeak=1.2097, iout_mean_ua=20.53, iout_1v15_ua=15.427, step_mv=18.62, step_run_mv=17.359, step_end_mv=8.407, drift_mv=-8.821, qout_pc=3.4355, qin_pc=13.33, qin_over_qout=3.8799, qloss_pc=3.0231, vj_fwd_max_mv=69.719, vj_rev_max_v=1.2528, vnd_fwd_max_mv=546.68, vfbb_max_mv=171.97, vsb_fwd_max_mv=546.68, vox_max_v=0.54668, v1_max_v=0.93966
row pump_current_1v15, met on the schematic: 15.42727 uA (at least 10) at fast_hot vdd=0.6
row pump_mean_current, met on the schematic: 20.52973 uA (at least 13) at fast_hot vdd=0.6
row pump_step, met on the schematic: 17.359 mV (at most 40) at fast_hot vdd=0.6
row pump_charge_ratio, missed on the schematic: 3.879945 C/C (at least 3, at most 3.26) at fast_hot vdd=0.6
row pump_junction_forward, met on the schematic: 69.71864 mV (at most 300) at fast_hot vdd=0.6
row pump_switch_junction, missed on the schematic: 546.6769 mV (at most 300) at fast_hot vdd=0.6
row pump_oxide, met on the schematic: 0.5466769 V (at most 1.95) at fast_hot vdd=0.6
exit status 1
```

## pump_strength at ss_passives_high, vdd=0.6

```
pump_strength ss_passives_high vdd=0.6: iout_mean=1.4642e-05, iout_1v15=1.2449e-05, qout=5.9625e-12, qvin=-6.1922e-12, qpa=-7.0659e-12, qpb=-7.091e-12, vopen=1.2, vpre=1.2006, vrun=1.217, vpost=1.2184, vpeak=1.2184, iout_mean_ua=14.642, iout_1v15_ua=12.449, step_mv=17.846, step_run_mv=16.377, step_end_mv=17.846, drift_mv=0.573, qout_pc=2.9812, qin_pc=10.175, qin_over_qout=3.4128, qloss_pc=1.2308, vj_fwd_max_mv=137.92, vj_rev_max_v=1.2242, vnd_fwd_max_mv=439.06, vfbb_max_mv=402.15, vsb_fwd_max_mv=439.06, vox_max_v=0.51164, v1_max_v=0.90185
row pump_current_1v15, met on the schematic: 12.44933 uA (at least 10) at ss_passives_high vdd=0.6
row pump_mean_current, met on the schematic: 14.64199 uA (at least 13) at ss_passives_high vdd=0.6
row pump_step, met on the schematic: 16.377 mV (at most 40) at ss_passives_high vdd=0.6
row pump_charge_ratio, missed on the schematic: 3.412849 C/C (at least 3, at most 3.26) at ss_passives_high vdd=0.6
row pump_junction_forward, met on the schematic: 137.9174 mV (at most 300) at ss_passives_high vdd=0.6
row pump_switch_junction, missed on the schematic: 439.0647 mV (at most 300) at ss_passives_high vdd=0.6
row pump_oxide, met on the schematic: 0.5116434 V (at most 1.95) at ss_passives_high vdd=0.6
exit status 1
```

## pump_strength at ff_passives_low, vdd=0.8

```
pump_strength ff_passives_low vdd=0.8: iout_mean=2.8508e-05, iout_1v15=2.5183e-05, qout=1.2328e-11, qvin=-1.2386e-11, qpa=-1.4698e-11, qpb=-1.4704e-11, vopen=1.1999, vpre=1.1938, vrun=1.2299, vpost=1.2234, vpeak=1.2311, iout_mean_ua=28.508, iout_1v15_ua=25.183, step_mv=37.285, step_run_mv=36.139, step_end_mv=29.577, drift_mv=-6.127, qout_pc=6.1641, qin_pc=20.894, qin_over_qout=3.3896, qloss_pc=2.4017, vj_fwd_max_mv=59.94, vj_rev_max_v=1.3061, vnd_fwd_max_mv=635.13, vfbb_max_mv=189.25, vsb_fwd_max_mv=635.13, vox_max_v=0.63513, v1_max_v=1.1441
row pump_current_1v15, met on the schematic: 25.1833 uA (at least 10) at ff_passives_low vdd=0.8
row pump_mean_current, met on the schematic: 28.50804 uA (at least 13) at ff_passives_low vdd=0.8
row pump_step, met on the schematic: 36.139 mV (at most 40) at ff_passives_low vdd=0.8
row pump_charge_ratio, missed on the schematic: 3.389624 C/C (at least 3, at most 3.26) at ff_passives_low vdd=0.8
row pump_junction_forward, met on the schematic: 59.94025 mV (at most 300) at ff_passives_low vdd=0.8
row pump_switch_junction, missed on the schematic: 635.1313 mV (at most 300) at ff_passives_low vdd=0.8
row pump_oxide, met on the schematic: 0.6351313 V (at most 1.95) at ff_passives_low vdd=0.8
exit status 1
```

## clkgen_timing at slow_cold, vdd=0.8

```
clkgen_timing slow_cold vdd=0.8: t_early_lo_ns=71.974, t_absent_ns=26.238, t_late_lo_ns=26.253, t_swept_lo_ns=256.15, toggle_errors=0, double_toggles=0, skew_ns=6.7495, i_hold_na=946.32
row clkgen_toggles, met on the schematic: 0 toggles (at most 0) at slow_cold vdd=0.8
row clkgen_double_toggles, met on the schematic: 0 half periods (at most 0) at slow_cold vdd=0.8
row clkgen_phase_skew, met on the schematic: 6.74951 ns (at most 10) at slow_cold vdd=0.8
row clkgen_timeout_delay, met on the schematic: 26.2377 ns (at most 100) at slow_cold vdd=0.8
row clkgen_hold_current, missed on the schematic: 946.322 nA (at most 300) at slow_cold vdd=0.8
row clkgen_hold_current_hot, met on the schematic: 946.322 nA (at most 1500) at slow_cold vdd=0.8
exit status 1
```

## clkgen_timing at fast_hot, vdd=0.6

```
clkgen_timing fast_hot vdd=0.6: t_early_lo_ns=72.555, t_absent_ns=26.88, t_late_lo_ns=26.873, t_swept_lo_ns=26.908, toggle_errors=0, double_toggles=0, skew_ns=2.2572, i_hold_na=10439
row clkgen_toggles, met on the schematic: 0 toggles (at most 0) at fast_hot vdd=0.6
row clkgen_double_toggles, met on the schematic: 0 half periods (at most 0) at fast_hot vdd=0.6
row clkgen_phase_skew, met on the schematic: 2.25724 ns (at most 10) at fast_hot vdd=0.6
row clkgen_timeout_delay, met on the schematic: 26.8801 ns (at most 100) at fast_hot vdd=0.6
row clkgen_hold_current, missed on the schematic: 10438.8 nA (at most 300) at fast_hot vdd=0.6
row clkgen_hold_current_hot, missed on the schematic: 10438.8 nA (at most 1500) at fast_hot vdd=0.6
exit status 1
```

## clkgen_timing at ss_passives_high, vdd=0.6

```
clkgen_timing ss_passives_high vdd=0.6: t_early_lo_ns=347.42, t_absent_ns=166.36, t_late_lo_ns=166.09, t_swept_lo_ns=166.09, toggle_errors=1, double_toggles=0, skew_ns=152.11, i_hold_na=601.63
row clkgen_toggles, missed on the schematic: 1 toggles (at most 0) at ss_passives_high vdd=0.6
row clkgen_double_toggles, met on the schematic: 0 half periods (at most 0) at ss_passives_high vdd=0.6
row clkgen_phase_skew, missed on the schematic: 152.107 ns (at most 10) at ss_passives_high vdd=0.6
row clkgen_timeout_delay, missed on the schematic: 166.364 ns (at most 100) at ss_passives_high vdd=0.6
row clkgen_hold_current, missed on the schematic: 601.627 nA (at most 300) at ss_passives_high vdd=0.6
row clkgen_hold_current_hot, met on the schematic: 601.627 nA (at most 1500) at ss_passives_high vdd=0.6
exit status 1
```

## clkgen_timing at ff_passives_low, vdd=0.8

```
clkgen_timing ff_passives_low vdd=0.8: t_early_lo_ns=48.44, t_absent_ns=11.334, t_late_lo_ns=11.226, t_swept_lo_ns=251.16, toggle_errors=0, double_toggles=0, skew_ns=3.3675, i_hold_na=13134
row clkgen_toggles, met on the schematic: 0 toggles (at most 0) at ff_passives_low vdd=0.8
row clkgen_double_toggles, met on the schematic: 0 half periods (at most 0) at ff_passives_low vdd=0.8
row clkgen_phase_skew, met on the schematic: 3.36751 ns (at most 10) at ff_passives_low vdd=0.8
row clkgen_timeout_delay, met on the schematic: 11.3335 ns (at most 100) at ff_passives_low vdd=0.8
row clkgen_hold_current, missed on the schematic: 13134.5 nA (at most 300) at ff_passives_low vdd=0.8
row clkgen_hold_current_hot, missed on the schematic: 13134.5 nA (at most 1500) at ff_passives_low vdd=0.8
exit status 1
```

## comp_timing at slow_cold, vdd=0.8

```
comp_timing slow_cold vdd=0.8: t_hi=4.1084e-08, r_hi=2.496e-09, t_lo=3.0273e-08, r_lo=2.4924e-09, x_lo=0.0017715, x_hi=0.0017957, q_hi=-6.4506e-14, q_lo=-5.0888e-14, p_hi=-2.9231e-14, p_lo=-2.2999e-14, tcmp_hi_ns=41.084, tcmp_lo_ns=30.273, tcmp_ns=41.084, treset_ns=2.496, qdec_hi_fc=64.506, qdec_lo_fc=50.887, qdec_fc=64.506, qvin_fc=29.231, wrong_v=0.0017957
row comp_decision_time, met on the schematic: 41.08375 ns (at most 150) at slow_cold vdd=0.8
row comp_reset_time, met on the schematic: 2.496014 ns (at most 15) at slow_cold vdd=0.8
row comp_charge, met on the schematic: 64.50569 fC (at most 80) at slow_cold vdd=0.8
row comp_wrong_line, met on the schematic: 0.001795671 V (at most 0.1) at slow_cold vdd=0.8
exit status 0
```

## comp_timing at fast_hot, vdd=0.6

```
comp_timing fast_hot vdd=0.6: t_hi=1.5671e-08, r_hi=3.1624e-09, t_lo=1.2449e-08, r_lo=2.8875e-09, x_lo=0.0029868, x_hi=0.0029179, q_hi=-7.5227e-14, q_lo=-6.0516e-14, p_hi=-3.0583e-14, p_lo=-2.4835e-14, tcmp_hi_ns=15.671, tcmp_lo_ns=12.449, tcmp_ns=15.671, treset_ns=3.1624, qdec_hi_fc=75.227, qdec_lo_fc=60.516, qdec_fc=75.227, qvin_fc=30.583, wrong_v=0.0029868
row comp_decision_time, met on the schematic: 15.67063 ns (at most 150) at fast_hot vdd=0.6
row comp_reset_time, met on the schematic: 3.162352 ns (at most 15) at fast_hot vdd=0.6
row comp_charge, met on the schematic: 75.22741 fC (at most 80) at fast_hot vdd=0.6
row comp_wrong_line, met on the schematic: 0.002986782 V (at most 0.1) at fast_hot vdd=0.6
exit status 0
```

## comp_timing at ss_passives_high, vdd=0.6

```
comp_timing ss_passives_high vdd=0.6: t_hi=6.8211e-08, r_hi=7.5172e-09, t_lo=5.8138e-08, r_lo=7.5724e-09, x_lo=0.0060658, x_hi=0.006075, q_hi=-6.2806e-14, q_lo=-5.0884e-14, p_hi=-1.9927e-14, p_lo=-1.5586e-14, tcmp_hi_ns=68.211, tcmp_lo_ns=58.138, tcmp_ns=68.211, treset_ns=7.5724, qdec_hi_fc=62.806, qdec_lo_fc=50.884, qdec_fc=62.806, qvin_fc=19.927, wrong_v=0.006075
row comp_decision_time, met on the schematic: 68.21068 ns (at most 150) at ss_passives_high vdd=0.6
row comp_reset_time, met on the schematic: 7.57244 ns (at most 15) at ss_passives_high vdd=0.6
row comp_charge, met on the schematic: 62.80634 fC (at most 80) at ss_passives_high vdd=0.6
row comp_wrong_line, met on the schematic: 0.006074953 V (at most 0.1) at ss_passives_high vdd=0.6
exit status 0
```

## comp_timing at ff_passives_low, vdd=0.8

```
comp_timing ff_passives_low vdd=0.8: t_hi=1.3001e-08, r_hi=1.9495e-09, t_lo=9.148e-09, r_lo=1.7381e-09, x_lo=0.0016524, x_hi=0.0016202, q_hi=-7.743e-14, q_lo=-5.8872e-14, p_hi=-4.1332e-14, p_lo=-3.4479e-14, tcmp_hi_ns=13.001, tcmp_lo_ns=9.148, tcmp_ns=13.001, treset_ns=1.9495, qdec_hi_fc=77.43, qdec_lo_fc=58.872, qdec_fc=77.43, qvin_fc=41.332, wrong_v=0.0016524
row comp_decision_time, met on the schematic: 13.00127 ns (at most 150) at ff_passives_low vdd=0.8
row comp_reset_time, met on the schematic: 1.94954 ns (at most 15) at ff_passives_low vdd=0.8
row comp_charge, met on the schematic: 77.43032 fC (at most 80) at ff_passives_low vdd=0.8
row comp_wrong_line, met on the schematic: 0.001652396 V (at most 0.1) at ff_passives_low vdd=0.8
exit status 0
```

## div_ratio at slow_cold, vdd=0.8

```
div_ratio slow_cold vdd=0.8: fb_dc=0.59791, fb_step=0.61711, fb_late=0.61818, idiv=-5.9622e-08, ipd=-1.143e-11, div_ratio=0.49825, step_ratio=0.48019, settled_ratio=0.50691, div_i_na=59.622, div_ipd_na=0.01143
row div_ratio, met on the schematic: 0.4982544 V/V (at least 0.495, at most 0.505) at slow_cold vdd=0.8
row div_current, met on the schematic: 59.62174 nA (at most 60) at slow_cold vdd=0.8
row div_powerdown, met on the schematic: 0.01143038 nA (at most 1) at slow_cold vdd=0.8
exit status 0
```

## div_ratio at fast_hot, vdd=0.6

```
div_ratio fast_hot vdd=0.6: fb_dc=0.59902, fb_step=0.61826, fb_late=0.61896, idiv=-4.4154e-08, ipd=-4.1224e-09, div_ratio=0.49918, step_ratio=0.48098, settled_ratio=0.49863, div_i_na=44.154, div_ipd_na=4.1224
row div_ratio, met on the schematic: 0.499183 V/V (at least 0.495, at most 0.505) at fast_hot vdd=0.6
row div_current, met on the schematic: 44.15379 nA (at most 60) at fast_hot vdd=0.6
row div_powerdown, missed on the schematic: 4.122394 nA (at most 1) at fast_hot vdd=0.6
exit status 1
```

## div_ratio at ss_passives_high, vdd=0.6

```
div_ratio ss_passives_high vdd=0.6: fb_dc=0.59847, fb_step=0.61692, fb_late=0.61856, idiv=-4.4111e-08, ipd=-7.2843e-11, div_ratio=0.49872, step_ratio=0.46118, settled_ratio=0.5024, div_i_na=44.111, div_ipd_na=0.072843
row div_ratio, met on the schematic: 0.4987239 V/V (at least 0.495, at most 0.505) at ss_passives_high vdd=0.6
row div_current, met on the schematic: 44.11101 nA (at most 60) at ss_passives_high vdd=0.6
row div_powerdown, met on the schematic: 0.07284299 nA (at most 1) at ss_passives_high vdd=0.6
exit status 0
```

## div_ratio at ff_passives_low, vdd=0.8

```
div_ratio ff_passives_low vdd=0.8: fb_dc=0.59866, fb_step=0.61817, fb_late=0.61873, idiv=-5.9699e-08, ipd=-6.301e-11, div_ratio=0.49888, step_ratio=0.48788, settled_ratio=0.50169, div_i_na=59.699, div_ipd_na=0.06301
row div_ratio, met on the schematic: 0.4988817 V/V (at least 0.495, at most 0.505) at ff_passives_low vdd=0.8
row div_current, met on the schematic: 59.69893 nA (at most 60) at ff_passives_low vdd=0.8
row div_powerdown, met on the schematic: 0.06301026 nA (at most 1) at ff_passives_low vdd=0.8
exit status 0
```

## clamp_discharge at slow_cold, vdd=0.8

```
clamp_discharge slow_cold vdd=0.8: ileak=-2.1283e-12, t50=2.0906e-05, t_discharge_us=0.90112, clamp_ioff_na=0.0021283
row clamp_discharge, met on the schematic: 0.90112 us (at most 20) at slow_cold vdd=0.8
row clamp_leakage, met on the schematic: 0.002128298 nA (at most 1) at slow_cold vdd=0.8
exit status 0
```

## clamp_discharge at fast_hot, vdd=0.6

```
clamp_discharge fast_hot vdd=0.6: ileak=-2.538e-10, t50=2.2973e-05, t_discharge_us=2.9681, clamp_ioff_na=0.2538
row clamp_discharge, met on the schematic: 2.96809 us (at most 20) at fast_hot vdd=0.6
row clamp_leakage, met on the schematic: 0.2537982 nA (at most 1) at fast_hot vdd=0.6
exit status 0
```

## clamp_discharge at ss_passives_high, vdd=0.6

```
clamp_discharge ss_passives_high vdd=0.6: ileak=-2.1283e-12, t50=3.0211e-05, t_discharge_us=10.206, clamp_ioff_na=0.0021283
row clamp_discharge, met on the schematic: 10.20553 us (at most 20) at ss_passives_high vdd=0.6
row clamp_leakage, met on the schematic: 0.002128298 nA (at most 1) at ss_passives_high vdd=0.6
exit status 0
```

## clamp_discharge at ff_passives_low, vdd=0.8

```
clamp_discharge ff_passives_low vdd=0.8: ileak=-2.538e-10, t50=2.0651e-05, t_discharge_us=0.64615, clamp_ioff_na=0.2538
row clamp_discharge, met on the schematic: 0.64615 us (at most 20) at ff_passives_low vdd=0.8
row clamp_leakage, met on the schematic: 0.2537982 nA (at most 1) at ff_passives_low vdd=0.8
exit status 0
```
