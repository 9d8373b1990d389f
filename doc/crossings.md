# Sunlift block benches at the crossings

Written by `make crossings` (scripts/crossings.sh) on 2026-12-25; schematic netlists,
no mismatch. Each block's shortest bench ran at slow and cold at 0.8 V (slow_cold with vdd 0.8),
fast and hot at 0.6 V (fast_hot with vdd 0.6), and with the passives against the transistors
(ss 0 C with MIM and resistors high, ff 70 C with MIM and resistors low; bench/crossings.toml).
Each section is the output of one `signoff sim` run as printed, with its exit status; rows named
at typical only are printed against their limits all the same.

## pump_strength at slow_cold, vdd=0.8

```
pump_strength slow_cold vdd=0.8: iout_mean=2.3044e-05, iout_1v15=2.1188e-05, qout=1.0389e-11, qvin=-1.0606e-11, qpa=-1.1437e-11, qpb=-1.1453e-11, vopen=1.2, vpre=1.2008, vrun=1.2279, vpost=1.2294, vpeak=1.2294, iout_mean_ua=23.044, iout_1v15_ua=21.188, step_mv=28.591, step_run_mv=27.115, step_end_mv=28.592, drift_mv=0.767, qout_pc=5.1947, qin_pc=16.748, qin_over_qout=3.2241, qloss_pc=1.164, vj_fwd_max_mv=157.95, vj_rev_max_v=1.2436, vnd_fwd_max_mv=490.02, vfbb_max_mv=470.39, vsb_fwd_max_mv=490.02, vox_max_v=0.66025, v1_max_v=1.0041
row pump_current_1v15, met on the schematic: 21.18801 uA (at least 10) at slow_cold vdd=0.8
row pump_mean_current, met on the schematic: 23.04383 uA (at least 13) at slow_cold vdd=0.8
row pump_step, met on the schematic: 27.115 mV (at most 40) at slow_cold vdd=0.8
row pump_charge_ratio, met on the schematic: 3.224066 C/C (at least 3, at most 3.26) at slow_cold vdd=0.8
row pump_junction_forward, met on the schematic: 157.9502 mV (at most 300) at slow_cold vdd=0.8
row pump_switch_junction, missed on the schematic: 490.0221 mV (at most 300) at slow_cold vdd=0.8
row pump_oxide, met on the schematic: 0.6602465 V (at most 1.95) at slow_cold vdd=0.8
exit status 1
```

## pump_strength at fast_hot, vdd=0.6

```
pump_strength fast_hot vdd=0.6: iout_mean=2.0544e-05, iout_1v15=1.544e-05, qout=6.8757e-12, qvin=-6.8789e-12, qpa=-9.893e-12, qpb=-9.8931e-12, vopen=1.1999, vpre=1.1911, vrun=1.2084, vpost=1.1995, vpeak=1.2097, iout_mean_ua=20.544, iout_1v15_ua=15.44, step_mv=18.63, step_run_mv=17.368, step_end_mv=8.416, drift_mv=-8.82, qout_pc=3.4379, qin_pc=13.332, qin_over_qout=3.8781, qloss_pc=3.0189, vj_fwd_max_mv=69.574, vj_rev_max_v=1.2526, vnd_fwd_max_mv=546.66, vfbb_max_mv=171.95, vsb_fwd_max_mv=546.66, vox_max_v=0.54666, v1_max_v=0.93963
row pump_current_1v15, met on the schematic: 15.44016 uA (at least 10) at fast_hot vdd=0.6
row pump_mean_current, met on the schematic: 20.54363 uA (at least 13) at fast_hot vdd=0.6
row pump_step, met on the schematic: 17.368 mV (at most 40) at fast_hot vdd=0.6
row pump_charge_ratio, missed on the schematic: 3.878142 C/C (at least 3, at most 3.26) at fast_hot vdd=0.6
row pump_junction_forward, met on the schematic: 69.57413 mV (at most 300) at fast_hot vdd=0.6
row pump_switch_junction, missed on the schematic: 546.6594 mV (at most 300) at fast_hot vdd=0.6
row pump_oxide, met on the schematic: 0.5466594 V (at most 1.95) at fast_hot vdd=0.6
exit status 1
```

## pump_strength at ss_passives_high, vdd=0.6

```
pump_strength ss_passives_high vdd=0.6: iout_mean=1.4653e-05, iout_1v15=1.2461e-05, qout=5.9726e-12, qvin=-6.2088e-12, qpa=-7.0619e-12, qpb=-7.0887e-12, vopen=1.2, vpre=1.2006, vrun=1.217, vpost=1.2184, vpeak=1.2184, iout_mean_ua=14.653, iout_1v15_ua=12.461, step_mv=17.846, step_run_mv=16.377, step_end_mv=17.846, drift_mv=0.573, qout_pc=2.9863, qin_pc=10.18, qin_over_qout=3.4088, qloss_pc=1.2209, vj_fwd_max_mv=137.28, vj_rev_max_v=1.2254, vnd_fwd_max_mv=438.86, vfbb_max_mv=402.22, vsb_fwd_max_mv=438.86, vox_max_v=0.51156, v1_max_v=0.90178
row pump_current_1v15, met on the schematic: 12.46149 uA (at least 10) at ss_passives_high vdd=0.6
row pump_mean_current, met on the schematic: 14.65301 uA (at least 13) at ss_passives_high vdd=0.6
row pump_step, met on the schematic: 16.377 mV (at most 40) at ss_passives_high vdd=0.6
row pump_charge_ratio, missed on the schematic: 3.408829 C/C (at least 3, at most 3.26) at ss_passives_high vdd=0.6
row pump_junction_forward, met on the schematic: 137.2784 mV (at most 300) at ss_passives_high vdd=0.6
row pump_switch_junction, missed on the schematic: 438.8599 mV (at most 300) at ss_passives_high vdd=0.6
row pump_oxide, met on the schematic: 0.5115566 V (at most 1.95) at ss_passives_high vdd=0.6
exit status 1
```

## pump_strength at ff_passives_low, vdd=0.8

```
pump_strength ff_passives_low vdd=0.8: iout_mean=2.8495e-05, iout_1v15=2.5156e-05, qout=1.232e-11, qvin=-1.2384e-11, qpa=-1.4694e-11, qpb=-1.4704e-11, vopen=1.1999, vpre=1.1938, vrun=1.2299, vpost=1.2234, vpeak=1.2311, iout_mean_ua=28.495, iout_1v15_ua=25.156, step_mv=37.286, step_run_mv=36.139, step_end_mv=29.578, drift_mv=-6.127, qout_pc=6.1601, qin_pc=20.891, qin_over_qout=3.3914, qloss_pc=2.4108, vj_fwd_max_mv=59.454, vj_rev_max_v=1.3061, vnd_fwd_max_mv=635.1, vfbb_max_mv=189.41, vsb_fwd_max_mv=635.1, vox_max_v=0.6351, v1_max_v=1.1441
row pump_current_1v15, met on the schematic: 25.15552 uA (at least 10) at ff_passives_low vdd=0.8
row pump_mean_current, met on the schematic: 28.49504 uA (at least 13) at ff_passives_low vdd=0.8
row pump_step, met on the schematic: 36.139 mV (at most 40) at ff_passives_low vdd=0.8
row pump_charge_ratio, missed on the schematic: 3.391364 C/C (at least 3, at most 3.26) at ff_passives_low vdd=0.8
row pump_junction_forward, met on the schematic: 59.45355 mV (at most 300) at ff_passives_low vdd=0.8
row pump_switch_junction, missed on the schematic: 635.1035 mV (at most 300) at ff_passives_low vdd=0.8
row pump_oxide, met on the schematic: 0.6351035 V (at most 1.95) at ff_passives_low vdd=0.8
exit status 1
```

## clkgen_timing at slow_cold, vdd=0.8

```
clkgen_timing slow_cold vdd=0.8: t_early_lo_ns=80.914, t_absent_ns=26.443, t_late_lo_ns=26.495, t_swept_lo_ns=26.498, toggle_errors=0, double_toggles=0, skew_ns=6.823, i_hold_na=1011.4
row clkgen_toggles, met on the schematic: 0 toggles (at most 0) at slow_cold vdd=0.8
row clkgen_double_toggles, met on the schematic: 0 half periods (at most 0) at slow_cold vdd=0.8
row clkgen_phase_skew, met on the schematic: 6.82296 ns (at most 10) at slow_cold vdd=0.8
row clkgen_timeout_delay, met on the schematic: 26.4433 ns (at most 100) at slow_cold vdd=0.8
row clkgen_hold_current, missed on the schematic: 1011.39 nA (at most 300) at slow_cold vdd=0.8
row clkgen_hold_current_hot, met on the schematic: 1011.39 nA (at most 1500) at slow_cold vdd=0.8
exit status 1
```

## clkgen_timing at fast_hot, vdd=0.6

```
clkgen_timing fast_hot vdd=0.6: t_early_lo_ns=82.947, t_absent_ns=26.282, t_late_lo_ns=26.42, t_swept_lo_ns=26.428, toggle_errors=0, double_toggles=0, skew_ns=2.3944, i_hold_na=10500
row clkgen_toggles, met on the schematic: 0 toggles (at most 0) at fast_hot vdd=0.6
row clkgen_double_toggles, met on the schematic: 0 half periods (at most 0) at fast_hot vdd=0.6
row clkgen_phase_skew, met on the schematic: 2.39443 ns (at most 10) at fast_hot vdd=0.6
row clkgen_timeout_delay, met on the schematic: 26.282 ns (at most 100) at fast_hot vdd=0.6
row clkgen_hold_current, missed on the schematic: 10499.9 nA (at most 300) at fast_hot vdd=0.6
row clkgen_hold_current_hot, missed on the schematic: 10499.9 nA (at most 1500) at fast_hot vdd=0.6
exit status 1
```

## clkgen_timing at ss_passives_high, vdd=0.6

```
clkgen_timing ss_passives_high vdd=0.6: t_early_lo_ns=330.21, t_absent_ns=164.62, t_late_lo_ns=164.02, t_swept_lo_ns=164.02, toggle_errors=0, double_toggles=0, skew_ns=169.6, i_hold_na=666.3
row clkgen_toggles, met on the schematic: 0 toggles (at most 0) at ss_passives_high vdd=0.6
row clkgen_double_toggles, met on the schematic: 0 half periods (at most 0) at ss_passives_high vdd=0.6
row clkgen_phase_skew, missed on the schematic: 169.6 ns (at most 10) at ss_passives_high vdd=0.6
row clkgen_timeout_delay, missed on the schematic: 164.625 ns (at most 100) at ss_passives_high vdd=0.6
row clkgen_hold_current, missed on the schematic: 666.296 nA (at most 300) at ss_passives_high vdd=0.6
row clkgen_hold_current_hot, met on the schematic: 666.296 nA (at most 1500) at ss_passives_high vdd=0.6
exit status 1
```

## clkgen_timing at ff_passives_low, vdd=0.8

```
clkgen_timing ff_passives_low vdd=0.8: t_early_lo_ns=52.854, t_absent_ns=11.075, t_late_lo_ns=11.068, t_swept_lo_ns=255.98, toggle_errors=0, double_toggles=0, skew_ns=2.9937, i_hold_na=13261
row clkgen_toggles, met on the schematic: 0 toggles (at most 0) at ff_passives_low vdd=0.8
row clkgen_double_toggles, met on the schematic: 0 half periods (at most 0) at ff_passives_low vdd=0.8
row clkgen_phase_skew, met on the schematic: 2.99369 ns (at most 10) at ff_passives_low vdd=0.8
row clkgen_timeout_delay, met on the schematic: 11.0748 ns (at most 100) at ff_passives_low vdd=0.8
row clkgen_hold_current, missed on the schematic: 13260.9 nA (at most 300) at ff_passives_low vdd=0.8
row clkgen_hold_current_hot, missed on the schematic: 13260.9 nA (at most 1500) at ff_passives_low vdd=0.8
exit status 1
```

## comp_timing at slow_cold, vdd=0.8

```
comp_timing slow_cold vdd=0.8: t_hi=4.1084e-08, r_hi=2.496e-09, t_lo=3.0273e-08, r_lo=2.4924e-09, x_lo=0.0017715, x_hi=0.0017957, q_hi=-6.4506e-14, q_lo=-5.0854e-14, p_hi=-2.9231e-14, p_lo=-2.2998e-14, tcmp_hi_ns=41.084, tcmp_lo_ns=30.273, tcmp_ns=41.084, treset_ns=2.496, qdec_hi_fc=64.506, qdec_lo_fc=50.854, qdec_fc=64.506, qvin_fc=29.231, wrong_v=0.0017957
row comp_decision_time, met on the schematic: 41.08375 ns (at most 150) at slow_cold vdd=0.8
row comp_reset_time, met on the schematic: 2.496014 ns (at most 15) at slow_cold vdd=0.8
row comp_charge, met on the schematic: 64.50569 fC (at most 80) at slow_cold vdd=0.8
row comp_wrong_line, met on the schematic: 0.001795671 V (at most 0.1) at slow_cold vdd=0.8
exit status 0
```

## comp_timing at fast_hot, vdd=0.6

```
comp_timing fast_hot vdd=0.6: t_hi=1.5671e-08, r_hi=3.1624e-09, t_lo=1.2449e-08, r_lo=2.8875e-09, x_lo=0.0029868, x_hi=0.0029179, q_hi=-7.5337e-14, q_lo=-6.0761e-14, p_hi=-3.0599e-14, p_lo=-2.4821e-14, tcmp_hi_ns=15.671, tcmp_lo_ns=12.449, tcmp_ns=15.671, treset_ns=3.1624, qdec_hi_fc=75.337, qdec_lo_fc=60.761, qdec_fc=75.337, qvin_fc=30.599, wrong_v=0.0029868
row comp_decision_time, met on the schematic: 15.67065 ns (at most 150) at fast_hot vdd=0.6
row comp_reset_time, met on the schematic: 3.162352 ns (at most 15) at fast_hot vdd=0.6
row comp_charge, met on the schematic: 75.33736 fC (at most 80) at fast_hot vdd=0.6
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
comp_timing ff_passives_low vdd=0.8: t_hi=1.3001e-08, r_hi=1.9495e-09, t_lo=9.1481e-09, r_lo=1.7381e-09, x_lo=0.0016524, x_hi=0.0016202, q_hi=-7.7154e-14, q_lo=-5.863e-14, p_hi=-4.1301e-14, p_lo=-3.4623e-14, tcmp_hi_ns=13.001, tcmp_lo_ns=9.1481, tcmp_ns=13.001, treset_ns=1.9495, qdec_hi_fc=77.154, qdec_lo_fc=58.63, qdec_fc=77.154, qvin_fc=41.301, wrong_v=0.0016524
row comp_decision_time, met on the schematic: 13.00127 ns (at most 150) at ff_passives_low vdd=0.8
row comp_reset_time, met on the schematic: 1.94954 ns (at most 15) at ff_passives_low vdd=0.8
row comp_charge, met on the schematic: 77.154 fC (at most 80) at ff_passives_low vdd=0.8
row comp_wrong_line, met on the schematic: 0.001652396 V (at most 0.1) at ff_passives_low vdd=0.8
exit status 0
```

## div_ratio at slow_cold, vdd=0.8

```
div_ratio slow_cold vdd=0.8: fb_dc=0.59791, fb_step=0.61711, fb_late=0.61818, idiv=-5.9622e-08, ipd=-1.1431e-11, div_ratio=0.49825, step_ratio=0.48019, settled_ratio=0.50691, div_i_na=59.622, div_ipd_na=0.011431
row div_ratio, met on the schematic: 0.4982544 V/V (at least 0.495, at most 0.505) at slow_cold vdd=0.8
row div_current, met on the schematic: 59.62174 nA (at most 60) at slow_cold vdd=0.8
row div_powerdown, met on the schematic: 0.01143136 nA (at most 1) at slow_cold vdd=0.8
exit status 0
```

## div_ratio at fast_hot, vdd=0.6

```
div_ratio fast_hot vdd=0.6: fb_dc=0.59902, fb_step=0.61826, fb_late=0.61896, idiv=-4.4154e-08, ipd=-4.1224e-09, div_ratio=0.49918, step_ratio=0.48098, settled_ratio=0.49863, div_i_na=44.154, div_ipd_na=4.1224
row div_ratio, met on the schematic: 0.499183 V/V (at least 0.495, at most 0.505) at fast_hot vdd=0.6
row div_current, met on the schematic: 44.15379 nA (at most 60) at fast_hot vdd=0.6
row div_powerdown, missed on the schematic: 4.122398 nA (at most 1) at fast_hot vdd=0.6
exit status 1
```

## div_ratio at ss_passives_high, vdd=0.6

```
div_ratio ss_passives_high vdd=0.6: fb_dc=0.59847, fb_step=0.61692, fb_late=0.61856, idiv=-4.4111e-08, ipd=-7.2847e-11, div_ratio=0.49872, step_ratio=0.46118, settled_ratio=0.5024, div_i_na=44.111, div_ipd_na=0.072847
row div_ratio, met on the schematic: 0.4987239 V/V (at least 0.495, at most 0.505) at ss_passives_high vdd=0.6
row div_current, met on the schematic: 44.11101 nA (at most 60) at ss_passives_high vdd=0.6
row div_powerdown, met on the schematic: 0.07284665 nA (at most 1) at ss_passives_high vdd=0.6
exit status 0
```

## div_ratio at ff_passives_low, vdd=0.8

```
div_ratio ff_passives_low vdd=0.8: fb_dc=0.59866, fb_step=0.61817, fb_late=0.61873, idiv=-5.9699e-08, ipd=-6.3012e-11, div_ratio=0.49888, step_ratio=0.48788, settled_ratio=0.50169, div_i_na=59.699, div_ipd_na=0.063012
row div_ratio, met on the schematic: 0.4988817 V/V (at least 0.495, at most 0.505) at ff_passives_low vdd=0.8
row div_current, met on the schematic: 59.69893 nA (at most 60) at ff_passives_low vdd=0.8
row div_powerdown, met on the schematic: 0.06301151 nA (at most 1) at ff_passives_low vdd=0.8
exit status 0
```

## clamp_discharge at slow_cold, vdd=0.8

```
clamp_discharge slow_cold vdd=0.8: ileak=-2.1283e-12, t50=2.0906e-05, t_discharge_us=0.90139, clamp_ioff_na=0.0021283
row clamp_discharge, met on the schematic: 0.90139 us (at most 20) at slow_cold vdd=0.8
row clamp_leakage, met on the schematic: 0.002128298 nA (at most 1) at slow_cold vdd=0.8
exit status 0
```

## clamp_discharge at fast_hot, vdd=0.6

```
clamp_discharge fast_hot vdd=0.6: ileak=-2.538e-10, t50=2.2973e-05, t_discharge_us=2.9682, clamp_ioff_na=0.2538
row clamp_discharge, met on the schematic: 2.96817 us (at most 20) at fast_hot vdd=0.6
row clamp_leakage, met on the schematic: 0.2537982 nA (at most 1) at fast_hot vdd=0.6
exit status 0
```

## clamp_discharge at ss_passives_high, vdd=0.6

```
clamp_discharge ss_passives_high vdd=0.6: ileak=-2.1283e-12, t50=3.0211e-05, t_discharge_us=10.206, clamp_ioff_na=0.0021283
row clamp_discharge, met on the schematic: 10.20561 us (at most 20) at ss_passives_high vdd=0.6
row clamp_leakage, met on the schematic: 0.002128298 nA (at most 1) at ss_passives_high vdd=0.6
exit status 0
```

## clamp_discharge at ff_passives_low, vdd=0.8

```
clamp_discharge ff_passives_low vdd=0.8: ileak=-2.538e-10, t50=2.0651e-05, t_discharge_us=0.64624, clamp_ioff_na=0.2538
row clamp_discharge, met on the schematic: 0.64624 us (at most 20) at ff_passives_low vdd=0.8
row clamp_leakage, met on the schematic: 0.2537982 nA (at most 1) at ff_passives_low vdd=0.8
exit status 0
```
