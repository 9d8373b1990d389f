# Sunlift datasheet runs

Written by `make datasheet` (scripts/datasheet.sh) on 2026-12-26 16:49 UTC at commit
9375b18. Every run is one `signoff sim` of bench/datasheet.toml with no mismatch sample, on the
schematic netlists. Each section gives the command, the output as printed, the exit status and
the run's wall time. The sweeps ran three runs at a time, one ngspice thread each. Rows named
at another input or temperature are printed against their limits all the same.

## 1. Sweep wall times

The wall time of each sweep is given in the following table.

| sweep | runs | wall time (s) |
|---|---|---|
| efficiency | 15 | 1230 |
| light | 3 | 303 |
| limit | 6 | 725 |
| curves | 2 | 365 |
| powerdown | 12 | 76 |

## 2. Sweep efficiency

### efficiency.0.6.1u

```
signoff sim bench/datasheet.toml regulation_load --corner tt --at vdd=0.6 --at iload=1u --samples 0 -j 1 --out build/datasheet/efficiency.0.6.1u
regulation_load tt iload=1u vdd=0.6: vout_mean_v=1.2121, ripple_mv=19.18, eta_pct=36.968, regulates=1, settle_us=10, toggles=7, edges=80, iin_ua=5.4433, hold_windows=6, hold_us=13.5, i_hold_vin_ua=0.95166, i_hold_vout_na=251.93
row ripple_steady, met on the schematic: 19.1805 mV pk-pk (at most 60) at tt iload=1u vdd=0.6
exit status 0
wall time 189 s
```

### efficiency.0.6.2u

```
signoff sim bench/datasheet.toml regulation_load --corner tt --at vdd=0.6 --at iload=2u --samples 0 -j 1 --out build/datasheet/efficiency.0.6.2u
regulation_load tt iload=2u vdd=0.6: vout_mean_v=1.2108, ripple_mv=19.097, eta_pct=45.05, regulates=1, settle_us=10, toggles=12, edges=80, iin_ua=8.7936, hold_windows=11, hold_us=11, i_hold_vin_ua=1.1291, i_hold_vout_na=174.94
row ripple_steady, met on the schematic: 19.0968 mV pk-pk (at most 60) at tt iload=2u vdd=0.6
exit status 0
wall time 214 s
```

### efficiency.0.6.3.5u

```
signoff sim bench/datasheet.toml regulation_load --corner tt --at vdd=0.6 --at iload=3.5u --samples 0 -j 1 --out build/datasheet/efficiency.0.6.3.5u
regulation_load tt iload=3.5u vdd=0.6: vout_mean_v=1.21, ripple_mv=17.322, eta_pct=50.05, regulates=1, settle_us=10, toggles=20, edges=80, iin_ua=14.041, hold_windows=3, hold_us=1.5, i_hold_vin_ua=1.3943, i_hold_vout_na=60.132
row ripple_steady, met on the schematic: 17.3216 mV pk-pk (at most 60) at tt iload=3.5u vdd=0.6
exit status 0
wall time 236 s
```

### efficiency.0.6.5u

```
signoff sim bench/datasheet.toml regulation_load --corner tt --at vdd=0.6 --at iload=5u --samples 0 -j 1 --out build/datasheet/efficiency.0.6.5u
regulation_load tt iload=5u vdd=0.6: vout_mean_v=1.2075, ripple_mv=21.013, eta_pct=52.212, regulates=1, settle_us=10, toggles=28, edges=80, iin_ua=19.258, hold_windows=0
row ripple_steady, met on the schematic: 21.0133 mV pk-pk (at most 60) at tt iload=5u vdd=0.6
exit status 0
wall time 258 s
```

### efficiency.0.6.7u

```
signoff sim bench/datasheet.toml regulation_load --corner tt --at vdd=0.6 --at iload=7u --samples 0 -j 1 --out build/datasheet/efficiency.0.6.7u
regulation_load tt iload=7u vdd=0.6: vout_mean_v=1.2061, ripple_mv=22.383, eta_pct=53.688, regulates=1, settle_us=10, toggles=39, edges=80, iin_ua=26.211, hold_windows=0
row ripple_steady, met on the schematic: 22.3828 mV pk-pk (at most 60) at tt iload=7u vdd=0.6
exit status 0
wall time 214 s
```

### efficiency.0.7.1u

```
signoff sim bench/datasheet.toml regulation_load --corner tt --at vdd=0.7 --at iload=1u --samples 0 -j 1 --out build/datasheet/efficiency.0.7.1u
regulation_load tt iload=1u vdd=0.7: vout_mean_v=1.2172, ripple_mv=29.823, eta_pct=32.039, regulates=1, settle_us=11.526, toggles=4, edges=80, iin_ua=4.9396, hold_windows=3, hold_us=12.5, i_hold_vin_ua=1.1282, i_hold_vout_na=234.93
row ripple_steady, met on the schematic: 29.8235 mV pk-pk (at most 60) at tt iload=1u vdd=0.7
exit status 0
wall time 239 s
```

### efficiency.0.7.2u

```
signoff sim bench/datasheet.toml regulation_load --corner tt --at vdd=0.7 --at iload=2u --samples 0 -j 1 --out build/datasheet/efficiency.0.7.2u
regulation_load tt iload=2u vdd=0.7: vout_mean_v=1.2166, ripple_mv=29.369, eta_pct=40.819, regulates=1, settle_us=10, toggles=8, edges=80, iin_ua=8.9264, hold_windows=7, hold_us=14, i_hold_vin_ua=1.369, i_hold_vout_na=181.33
row ripple_steady, met on the schematic: 29.3688 mV pk-pk (at most 60) at tt iload=2u vdd=0.7
exit status 0
wall time 228 s
```

### efficiency.0.7.3.5u

```
signoff sim bench/datasheet.toml regulation_load --corner tt --at vdd=0.7 --at iload=3.5u --samples 0 -j 1 --out build/datasheet/efficiency.0.7.3.5u
regulation_load tt iload=3.5u vdd=0.7: vout_mean_v=1.2149, ripple_mv=29.963, eta_pct=45.026, regulates=1, settle_us=10, toggles=13, edges=80, iin_ua=13.817, hold_windows=12, hold_us=12, i_hold_vin_ua=1.6393, i_hold_vout_na=71.51
row ripple_steady, met on the schematic: 29.9626 mV pk-pk (at most 60) at tt iload=3.5u vdd=0.7
exit status 0
wall time 261 s
```

### efficiency.0.7.5u

```
signoff sim bench/datasheet.toml regulation_load --corner tt --at vdd=0.7 --at iload=5u --samples 0 -j 1 --out build/datasheet/efficiency.0.7.5u
regulation_load tt iload=5u vdd=0.7: vout_mean_v=1.2137, ripple_mv=30.633, eta_pct=47.001, regulates=1, settle_us=10, toggles=18, edges=80, iin_ua=18.54, hold_windows=5, hold_us=2.5, i_hold_vin_ua=1.9168, i_hold_vout_na=-36.987
row ripple_steady, met on the schematic: 30.6331 mV pk-pk (at most 60) at tt iload=5u vdd=0.7
exit status 0
wall time 244 s
```

### efficiency.0.7.7u

```
signoff sim bench/datasheet.toml regulation_load --corner tt --at vdd=0.7 --at iload=7u --samples 0 -j 1 --out build/datasheet/efficiency.0.7.7u
regulation_load tt iload=7u vdd=0.7: vout_mean_v=1.2114, ripple_mv=31.254, eta_pct=48.38, regulates=1, settle_us=10, toggles=25, edges=80, iin_ua=25.02, hold_windows=0
row ripple_steady, met on the schematic: 31.2541 mV pk-pk (at most 60) at tt iload=7u vdd=0.7
exit status 0
wall time 286 s
```

### efficiency.0.8.1u

```
signoff sim bench/datasheet.toml regulation_load --corner tt --at vdd=0.8 --at iload=1u --samples 0 -j 1 --out build/datasheet/efficiency.0.8.1u
regulation_load tt iload=1u vdd=0.8: vout_mean_v=1.2205, ripple_mv=41.801, eta_pct=28.875, regulates=1, settle_us=13.422, toggles=3, edges=80, iin_ua=5.0269, hold_windows=2, hold_us=11.5, i_hold_vin_ua=1.2453, i_hold_vout_na=209.15
row ripple_steady, met on the schematic: 41.8009 mV pk-pk (at most 60) at tt iload=1u vdd=0.8
exit status 0
wall time 224 s
```

### efficiency.0.8.2u

```
signoff sim bench/datasheet.toml regulation_load --corner tt --at vdd=0.8 --at iload=2u --samples 0 -j 1 --out build/datasheet/efficiency.0.8.2u
regulation_load tt iload=2u vdd=0.8: vout_mean_v=1.2219, ripple_mv=36.968, eta_pct=35.655, regulates=1, settle_us=10.453, toggles=6, edges=80, iin_ua=9.0305, hold_windows=5, hold_us=15, i_hold_vin_ua=1.5804, i_hold_vout_na=189.55
row ripple_steady, met on the schematic: 36.9685 mV pk-pk (at most 60) at tt iload=2u vdd=0.8
exit status 0
wall time 241 s
```

### efficiency.0.8.3.5u

```
signoff sim bench/datasheet.toml regulation_load --corner tt --at vdd=0.8 --at iload=3.5u --samples 0 -j 1 --out build/datasheet/efficiency.0.8.3.5u
regulation_load tt iload=3.5u vdd=0.8: vout_mean_v=1.2198, ripple_mv=39.779, eta_pct=39.791, regulates=1, settle_us=10, toggles=10, edges=80, iin_ua=14.026, hold_windows=9, hold_us=13.5, i_hold_vin_ua=1.8314, i_hold_vout_na=82.215
row ripple_steady, met on the schematic: 39.779 mV pk-pk (at most 60) at tt iload=3.5u vdd=0.8
exit status 0
wall time 256 s
```

### efficiency.0.8.5u

```
signoff sim bench/datasheet.toml regulation_load --corner tt --at vdd=0.8 --at iload=5u --samples 0 -j 1 --out build/datasheet/efficiency.0.8.5u
regulation_load tt iload=5u vdd=0.8: vout_mean_v=1.2172, ripple_mv=39.445, eta_pct=41.664, regulates=1, settle_us=10, toggles=14, edges=80, iin_ua=18.899, hold_windows=13, hold_us=12.5, i_hold_vin_ua=2.0358, i_hold_vout_na=-23.6
row ripple_steady, met on the schematic: 39.4446 mV pk-pk (at most 60) at tt iload=5u vdd=0.8
exit status 0
wall time 268 s
```

### efficiency.0.8.7u

```
signoff sim bench/datasheet.toml regulation_load --corner tt --at vdd=0.8 --at iload=7u --samples 0 -j 1 --out build/datasheet/efficiency.0.8.7u
regulation_load tt iload=7u vdd=0.8: vout_mean_v=1.2163, ripple_mv=40.282, eta_pct=42.849, regulates=1, settle_us=10, toggles=19, edges=80, iin_ua=24.907, hold_windows=5, hold_us=2.5, i_hold_vin_ua=2.313, i_hold_vout_na=-163.77
row ripple_steady, met on the schematic: 40.2818 mV pk-pk (at most 60) at tt iload=7u vdd=0.8
exit status 0
wall time 270 s
```

## 3. Sweep light

### light.1u

```
signoff sim bench/datasheet.toml regulation_load --corner slow_cold --at vdd=0.6 --at iload=1u --samples 0 -j 1 --out build/datasheet/light.1u
regulation_load slow_cold iload=1u vdd=0.6: vout_mean_v=1.2103, ripple_mv=14.206, eta_pct=39.66, regulates=1, settle_us=10, toggles=9, edges=80, iin_ua=5.6501, hold_windows=8, hold_us=14, i_hold_vin_ua=1.0711, i_hold_vout_na=173.45
row ripple_steady, met on the schematic: 14.2061 mV pk-pk (at most 60) at slow_cold iload=1u vdd=0.6
exit status 0
wall time 289 s
```

### light.2u

```
signoff sim bench/datasheet.toml regulation_load --corner slow_cold --at vdd=0.6 --at iload=2u --samples 0 -j 1 --out build/datasheet/light.2u
regulation_load slow_cold iload=2u vdd=0.6: vout_mean_v=1.2107, ripple_mv=19.828, eta_pct=43.015, regulates=1, settle_us=10, toggles=20, edges=80, iin_ua=9.9563, hold_windows=9, hold_us=11, i_hold_vin_ua=1.2348, i_hold_vout_na=133.98
row ripple_steady, met on the schematic: 19.8275 mV pk-pk (at most 60) at slow_cold iload=2u vdd=0.6
exit status 0
wall time 303 s
```

### light.3.5u

```
signoff sim bench/datasheet.toml regulation_load --corner slow_cold --at vdd=0.6 --at iload=3.5u --samples 0 -j 1 --out build/datasheet/light.3.5u
regulation_load slow_cold iload=3.5u vdd=0.6: vout_mean_v=1.2076, ripple_mv=18.386, eta_pct=46.532, regulates=1, settle_us=10, toggles=30, edges=80, iin_ua=14.596, hold_windows=1, hold_us=0.5, i_hold_vin_ua=1.5851, i_hold_vout_na=21.973
row ripple_steady, met on the schematic: 18.3862 mV pk-pk (at most 60) at slow_cold iload=3.5u vdd=0.6
exit status 0
wall time 268 s
```

## 4. Sweep limit

### limit.5u

```
signoff sim bench/datasheet.toml regulation_load --corner slow_cold --at vdd=0.6 --at iload=5u --samples 0 -j 1 --out build/datasheet/limit.5u
regulation_load slow_cold iload=5u vdd=0.6: vout_mean_v=1.2051, ripple_mv=20.347, eta_pct=48.712, regulates=1, settle_us=10, toggles=44, edges=80, iin_ua=20.484, hold_windows=0
row ripple_steady, met on the schematic: 20.3473 mV pk-pk (at most 60) at slow_cold iload=5u vdd=0.6
exit status 0
wall time 349 s
```

### limit.6u

```
signoff sim bench/datasheet.toml regulation_load --corner slow_cold --at vdd=0.6 --at iload=6u --samples 0 -j 1 --out build/datasheet/limit.6u
regulation_load slow_cold iload=6u vdd=0.6: vout_mean_v=1.2028, ripple_mv=17.865, eta_pct=49.459, regulates=1, settle_us=10, toggles=53, edges=80, iin_ua=24.104, hold_windows=0
row ripple_steady, met on the schematic: 17.8653 mV pk-pk (at most 60) at slow_cold iload=6u vdd=0.6
exit status 0
wall time 349 s
```

### limit.7u

```
signoff sim bench/datasheet.toml regulation_load --corner slow_cold --at vdd=0.6 --at iload=7u --samples 0 -j 1 --out build/datasheet/limit.7u
regulation_load slow_cold iload=7u vdd=0.6: vout_mean_v=1.2028, ripple_mv=21.78, eta_pct=49.568, regulates=1, settle_us=10, toggles=65, edges=80, iin_ua=28.495, hold_windows=0
row ripple_steady, met on the schematic: 21.7797 mV pk-pk (at most 60) at slow_cold iload=7u vdd=0.6
exit status 0
wall time 406 s
```

### limit.8u

```
signoff sim bench/datasheet.toml regulation_load --corner slow_cold --at vdd=0.6 --at iload=8u --samples 0 -j 1 --out build/datasheet/limit.8u
regulation_load slow_cold iload=8u vdd=0.6: vout_mean_v=1.2028, ripple_mv=13.774, eta_pct=49.992, regulates=1, settle_us=10, toggles=75, edges=80, iin_ua=32.366, hold_windows=0
row ripple_steady, met on the schematic: 13.7735 mV pk-pk (at most 60) at slow_cold iload=8u vdd=0.6
exit status 0
wall time 304 s
```

### limit.9u

```
signoff sim bench/datasheet.toml regulation_load --corner slow_cold --at vdd=0.6 --at iload=9u --samples 0 -j 1 --out build/datasheet/limit.9u
regulation_load slow_cold iload=9u vdd=0.6: vout_mean_v=1.1701, ripple_mv=10.628, eta_pct=49.914, regulates=0, settle_us=10, toggles=80, edges=80, iin_ua=34.961, hold_windows=0
row ripple_steady, met on the schematic: 10.6282 mV pk-pk (at most 60) at slow_cold iload=9u vdd=0.6
exit status 0
wall time 313 s
```

### limit.10u

```
signoff sim bench/datasheet.toml regulation_load --corner slow_cold --at vdd=0.6 --at iload=10u --samples 0 -j 1 --out build/datasheet/limit.10u
regulation_load slow_cold iload=10u vdd=0.6: vout_mean_v=1.088, ripple_mv=37.231, eta_pct=48.136, regulates=0, settle_us=28.595, toggles=80, edges=80, iin_ua=36.433, hold_windows=0
row ripple_steady, met on the schematic: 37.2311 mV pk-pk (at most 60) at slow_cold iload=10u vdd=0.6
exit status 0
wall time 319 s
```

## 5. Sweep curves

### wake.tt

```
signoff sim bench/datasheet.toml wake --corner tt --at vdd=0.6 --samples 0 -j 1 --out build/datasheet/wake.tt
wake tt vdd=0.6: wake_us=26.992, started=1, vout_final_v=1.2082, exit_vj_mv=585.3, exit_plate_min_v=-0.57536
row wake, met on the schematic: 26.9923 us (at most 50) at tt vdd=0.6
row startup, met on the schematic: 1 1 = started (at least 1) at tt vdd=0.6
row exit_junction, missed on the schematic: 585.297 mV (at most 300) at tt vdd=0.6
row exit_top_plate, missed on the schematic: -0.575359 V (at least -0.1) at tt vdd=0.6
exit status 1
wall time 365 s
```

### ripple.fast_hot

```
signoff sim bench/datasheet.toml regulation_load --corner fast_hot --at vdd=0.8 --at iload=5u --samples 0 -j 1 --out build/datasheet/ripple.fast_hot
regulation_load fast_hot iload=5u vdd=0.8: vout_mean_v=1.2258, ripple_mv=52.681, eta_pct=21.237, regulates=1, settle_us=10, toggles=13, edges=80, iin_ua=34.855, hold_windows=12, hold_us=12, i_hold_vin_ua=13.823, i_hold_vout_na=1997.3
row ripple_steady, met on the schematic: 52.6809 mV pk-pk (at most 60) at fast_hot iload=5u vdd=0.8
exit status 0
wall time 273 s
```

## 6. Sweep powerdown

### powerdown.tt.0

```
signoff sim bench/datasheet.toml powerdown --corner tt --at vdd=0.8 --at temp=0 --samples 0 -j 1 --out build/datasheet/powerdown.tt.0
powerdown tt temp=0.0 vdd=0.8: iin_na=2.3732, vout_max_mv=7.4463e-08
row ipd, met on the schematic: 2.37318 nA (at most 150) at tt temp=0.0 vdd=0.8
row ipd_stretch, met on the schematic: 2.37318 nA (at most 20) at tt temp=0.0 vdd=0.8
exit status 0
wall time 17 s
```

### powerdown.tt.25

```
signoff sim bench/datasheet.toml powerdown --corner tt --at vdd=0.8 --at temp=25 --samples 0 -j 1 --out build/datasheet/powerdown.tt.25
powerdown tt temp=25.0 vdd=0.8: iin_na=3.9931, vout_max_mv=1.5318e-07
row ipd, met on the schematic: 3.99306 nA (at most 150) at tt temp=25.0 vdd=0.8
row ipd_stretch, met on the schematic: 3.99306 nA (at most 20) at tt temp=25.0 vdd=0.8
exit status 0
wall time 18 s
```

### powerdown.tt.50

```
signoff sim bench/datasheet.toml powerdown --corner tt --at vdd=0.8 --at temp=50 --samples 0 -j 1 --out build/datasheet/powerdown.tt.50
powerdown tt temp=50.0 vdd=0.8: iin_na=10.9, vout_max_mv=1.4197e-06
row ipd, met on the schematic: 10.9002 nA (at most 150) at tt temp=50.0 vdd=0.8
row ipd_stretch, met on the schematic: 10.9002 nA (at most 20) at tt temp=50.0 vdd=0.8
exit status 0
wall time 19 s
```

### powerdown.tt.70

```
signoff sim bench/datasheet.toml powerdown --corner tt --at vdd=0.8 --at temp=70 --samples 0 -j 1 --out build/datasheet/powerdown.tt.70
powerdown tt temp=70.0 vdd=0.8: iin_na=28.886, vout_max_mv=7.7181e-06
row ipd, met on the schematic: 28.886 nA (at most 150) at tt temp=70.0 vdd=0.8
row ipd_stretch, missed on the schematic: 28.886 nA (at most 20) at tt temp=70.0 vdd=0.8
exit status 0
wall time 22 s
```

### powerdown.slow_cold.0

```
signoff sim bench/datasheet.toml powerdown --corner slow_cold --at vdd=0.8 --at temp=0 --samples 0 -j 1 --out build/datasheet/powerdown.slow_cold.0
powerdown slow_cold temp=0.0 vdd=0.8: iin_na=2.2467, vout_max_mv=1.4595e-07
row ipd, met on the schematic: 2.24669 nA (at most 150) at slow_cold temp=0.0 vdd=0.8
row ipd_stretch, met on the schematic: 2.24669 nA (at most 20) at slow_cold temp=0.0 vdd=0.8
exit status 0
wall time 19 s
```

### powerdown.slow_cold.25

```
signoff sim bench/datasheet.toml powerdown --corner slow_cold --at vdd=0.8 --at temp=25 --samples 0 -j 1 --out build/datasheet/powerdown.slow_cold.25
powerdown slow_cold temp=25.0 vdd=0.8: iin_na=2.6545, vout_max_mv=1.9974e-07
row ipd, met on the schematic: 2.65446 nA (at most 150) at slow_cold temp=25.0 vdd=0.8
row ipd_stretch, met on the schematic: 2.65446 nA (at most 20) at slow_cold temp=25.0 vdd=0.8
exit status 0
wall time 18 s
```

### powerdown.slow_cold.50

```
signoff sim bench/datasheet.toml powerdown --corner slow_cold --at vdd=0.8 --at temp=50 --samples 0 -j 1 --out build/datasheet/powerdown.slow_cold.50
powerdown slow_cold temp=50.0 vdd=0.8: iin_na=4.7192, vout_max_mv=6.7735e-07
row ipd, met on the schematic: 4.71922 nA (at most 150) at slow_cold temp=50.0 vdd=0.8
row ipd_stretch, met on the schematic: 4.71922 nA (at most 20) at slow_cold temp=50.0 vdd=0.8
exit status 0
wall time 17 s
```

### powerdown.slow_cold.70

```
signoff sim bench/datasheet.toml powerdown --corner slow_cold --at vdd=0.8 --at temp=70 --samples 0 -j 1 --out build/datasheet/powerdown.slow_cold.70
powerdown slow_cold temp=70.0 vdd=0.8: iin_na=9.9574, vout_max_mv=3.0089e-06
row ipd, met on the schematic: 9.95745 nA (at most 150) at slow_cold temp=70.0 vdd=0.8
row ipd_stretch, met on the schematic: 9.95745 nA (at most 20) at slow_cold temp=70.0 vdd=0.8
exit status 0
wall time 16 s
```

### powerdown.fast_hot.0

```
signoff sim bench/datasheet.toml powerdown --corner fast_hot --at vdd=0.8 --at temp=0 --samples 0 -j 1 --out build/datasheet/powerdown.fast_hot.0
powerdown fast_hot temp=0.0 vdd=0.8: iin_na=4.391, vout_max_mv=6.0441e-09
row ipd, met on the schematic: 4.39105 nA (at most 150) at fast_hot temp=0.0 vdd=0.8
row ipd_stretch, met on the schematic: 4.39105 nA (at most 20) at fast_hot temp=0.0 vdd=0.8
exit status 0
wall time 17 s
```

### powerdown.fast_hot.25

```
signoff sim bench/datasheet.toml powerdown --corner fast_hot --at vdd=0.8 --at temp=25 --samples 0 -j 1 --out build/datasheet/powerdown.fast_hot.25
powerdown fast_hot temp=25.0 vdd=0.8: iin_na=14.325, vout_max_mv=4.9129e-07
row ipd, met on the schematic: 14.3254 nA (at most 150) at fast_hot temp=25.0 vdd=0.8
row ipd_stretch, met on the schematic: 14.3254 nA (at most 20) at fast_hot temp=25.0 vdd=0.8
exit status 0
wall time 20 s
```

### powerdown.fast_hot.50

```
signoff sim bench/datasheet.toml powerdown --corner fast_hot --at vdd=0.8 --at temp=50 --samples 0 -j 1 --out build/datasheet/powerdown.fast_hot.50
powerdown fast_hot temp=50.0 vdd=0.8: iin_na=52.585, vout_max_mv=3.7022e-06
row ipd, met on the schematic: 52.5853 nA (at most 150) at fast_hot temp=50.0 vdd=0.8
row ipd_stretch, missed on the schematic: 52.5853 nA (at most 20) at fast_hot temp=50.0 vdd=0.8
exit status 0
wall time 22 s
```

### powerdown.fast_hot.70

```
signoff sim bench/datasheet.toml powerdown --corner fast_hot --at vdd=0.8 --at temp=70 --samples 0 -j 1 --out build/datasheet/powerdown.fast_hot.70
powerdown fast_hot temp=70.0 vdd=0.8: iin_na=135.21, vout_max_mv=2.0654e-05
row ipd, met on the schematic: 135.207 nA (at most 150) at fast_hot temp=70.0 vdd=0.8
row ipd_stretch, missed on the schematic: 135.207 nA (at most 20) at fast_hot temp=70.0 vdd=0.8
exit status 0
wall time 15 s
```
