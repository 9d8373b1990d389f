# Sunlift mismatch sweeps

Written by `make sweeps` (scripts/sweeps.sh) on 2026-12-27 04:48 UTC at commit
22c33df. Each section is one `signoff sim` of bench/sweeps.toml on the schematic netlists,
with its command, the output as printed, the exit status and the wall time. These rows
run more mismatch samples than the sign-off run in CI holds (doc/sweeps_runs.md is their record).

## vout_mean_mismatch_cold

```
signoff sim bench/sweeps.toml regulation --corner slow_cold --samples 24 -j 8 --out build/sweeps/vout_mean_mismatch_cold
regulation slow_cold: vout_mean_v=1.2058, ripple_mv=21.146, eta_pct=48.838, regulates=1, settle_us=44.266, toggles=44, edges=80, iin_ua=20.463, hold_windows=1, hold_us=0.5, i_hold_vin_ua=1.6648, i_hold_vout_na=-103.76
regulation slow_cold vdd=0.6: vout_mean_v=1.2058, ripple_mv=21.146, eta_pct=48.838, regulates=1, settle_us=44.266, toggles=44, edges=80, iin_ua=20.463, hold_windows=1, hold_us=0.5, i_hold_vin_ua=1.6648, i_hold_vout_na=-103.76
regulation slow_cold vdd=0.8: vout_mean_v=1.2158, ripple_mv=32.092, eta_pct=41.206, regulates=1, settle_us=20.038, toggles=17, edges=80, iin_ua=18.437, hold_windows=5, hold_us=2.5, i_hold_vin_ua=1.8325, i_hold_vout_na=-55.087
regulation slow_cold mismatch: vout_mean_v=1.1981..1.2165(sigma 0.00526), ripple_mv=15.042..23.652(sigma 1.97), eta_pct=46.007..51.666(sigma 1.63), regulates=1, settle_us=42.775..67.345(sigma 4.85), toggles=39..47(sigma 2.54), edges=80, iin_ua=19.39..21.735(sigma 0.697), hold_windows=0..2(sigma 0.659)
row function_tt, met on the schematic: 1 1 = regulating (at least 1) at slow_cold
row function, met on the schematic: 1 1 = regulating (at least 1) at slow_cold vdd=0.6; 2 values from 1 to 1
row vout_mean, met on the schematic: 1.21581 V (at least 1.125, at most 1.275) at slow_cold vdd=0.8; 2 values from 1.2058 to 1.2158
row vout_mean_mismatch, met on the schematic: 1.2165 V (at least 1.125, at most 1.275) at slow_cold sample 9; 24 values from 1.1981 to 1.2165
row ripple, met on the schematic: 32.092 mV pk-pk (at most 60) at slow_cold vdd=0.8; 2 values from 21.146 to 32.092
row efficiency, met on the schematic: 48.838 % (at least 40) at slow_cold vdd=0.6
row efficiency_typical_stretch, missed on the schematic: 48.838 % (at least 55) at slow_cold vdd=0.6
row vout_mean_mismatch_cold, met on the schematic: 1.2165 V (at least 1.125, at most 1.275) at slow_cold sample 9; 24 values from 1.1981 to 1.2165
Not a sign-off. Schematic of sunlift_clkgen, sunlift_pump, sunlift_div, sunlift_comp, sunlift_clamp; runs in build/sweeps/vout_mean_mismatch_cold/spec
exit status 0
wall time 2645 s
```
