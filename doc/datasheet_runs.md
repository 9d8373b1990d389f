# Sunlift datasheet runs

Written by `make datasheet` (scripts/datasheet.sh) on 2026-12-25 11:44 UTC at commit
a3290a9. Every run is one `signoff sim` of bench/datasheet.toml with no mismatch sample, on the
schematic netlists. Each section gives the command, the output as printed, the exit status and
the run's wall time. The sweeps ran three runs at a time, one ngspice thread each. Rows named
at another input or temperature are printed against their limits all the same.

## 1. Sweep wall times

The wall time of each sweep is given in the following table.

| sweep | runs | wall time (s) |
|---|---|---|
| efficiency | 15 | 1055 |
| light | 3 | 256 |
| limit | 6 | 530 |
| curves | 2 | 360 |
| powerdown | 12 | 78 |

## 2. Sweep efficiency

### efficiency.0.6.1u

```
signoff sim bench/datasheet.toml regulation_load --corner tt --at vdd=0.6 --at iload=1u --samples 0 -j 1 --out build/datasheet/efficiency.0.6.1u
regulation_load tt iload=1u vdd=0.6: vout_mean_v=1.2169, ripple_mv=32.843, eta_pct=35.898, regulates=1, settle_us=10, toggles=6, edges=80, iin_ua=4.7028
exit status 0
wall time 176 s
```

### efficiency.0.6.2u

```
signoff sim bench/datasheet.toml regulation_load --corner tt --at vdd=0.6 --at iload=2u --samples 0 -j 1 --out build/datasheet/efficiency.0.6.2u
regulation_load tt iload=2u vdd=0.6: vout_mean_v=1.2149, ripple_mv=38.379, eta_pct=45.871, regulates=1, settle_us=10, toggles=13, edges=80, iin_ua=9.3655
exit status 0
wall time 225 s
```

### efficiency.0.6.3.5u

```
signoff sim bench/datasheet.toml regulation_load --corner tt --at vdd=0.6 --at iload=3.5u --samples 0 -j 1 --out build/datasheet/efficiency.0.6.3.5u
regulation_load tt iload=3.5u vdd=0.6: vout_mean_v=1.2131, ripple_mv=34.203, eta_pct=50.244, regulates=1, settle_us=10, toggles=21, edges=80, iin_ua=14.559
exit status 0
wall time 223 s
```

### efficiency.0.6.5u

```
signoff sim bench/datasheet.toml regulation_load --corner tt --at vdd=0.6 --at iload=5u --samples 0 -j 1 --out build/datasheet/efficiency.0.6.5u
regulation_load tt iload=5u vdd=0.6: vout_mean_v=1.2097, ripple_mv=31.825, eta_pct=52.125, regulates=1, settle_us=10, toggles=28, edges=80, iin_ua=19.104
exit status 0
wall time 245 s
```

### efficiency.0.6.7u

```
signoff sim bench/datasheet.toml regulation_load --corner tt --at vdd=0.6 --at iload=7u --samples 0 -j 1 --out build/datasheet/efficiency.0.6.7u
regulation_load tt iload=7u vdd=0.6: vout_mean_v=1.2064, ripple_mv=33.178, eta_pct=53.456, regulates=1, settle_us=10, toggles=40, edges=80, iin_ua=26.703
exit status 0
wall time 255 s
```

### efficiency.0.7.1u

```
signoff sim bench/datasheet.toml regulation_load --corner tt --at vdd=0.7 --at iload=1u --samples 0 -j 1 --out build/datasheet/efficiency.0.7.1u
regulation_load tt iload=1u vdd=0.7: vout_mean_v=1.2153, ripple_mv=37.615, eta_pct=32.641, regulates=1, settle_us=12.141, toggles=4, edges=80, iin_ua=4.9535
exit status 0
wall time 153 s
```

### efficiency.0.7.2u

```
signoff sim bench/datasheet.toml regulation_load --corner tt --at vdd=0.7 --at iload=2u --samples 0 -j 1 --out build/datasheet/efficiency.0.7.2u
regulation_load tt iload=2u vdd=0.7: vout_mean_v=1.2163, ripple_mv=34.49, eta_pct=40.215, regulates=1, settle_us=10, toggles=8, edges=80, iin_ua=9.0169
exit status 0
wall time 178 s
```

### efficiency.0.7.3.5u

```
signoff sim bench/datasheet.toml regulation_load --corner tt --at vdd=0.7 --at iload=3.5u --samples 0 -j 1 --out build/datasheet/efficiency.0.7.3.5u
regulation_load tt iload=3.5u vdd=0.7: vout_mean_v=1.2145, ripple_mv=34.086, eta_pct=44.843, regulates=1, settle_us=10, toggles=13, edges=80, iin_ua=13.854
exit status 0
wall time 203 s
```

### efficiency.0.7.5u

```
signoff sim bench/datasheet.toml regulation_load --corner tt --at vdd=0.7 --at iload=5u --samples 0 -j 1 --out build/datasheet/efficiency.0.7.5u
regulation_load tt iload=5u vdd=0.7: vout_mean_v=1.2134, ripple_mv=35.654, eta_pct=46.745, regulates=1, settle_us=10, toggles=18, edges=80, iin_ua=18.634
exit status 0
wall time 198 s
```

### efficiency.0.7.7u

```
signoff sim bench/datasheet.toml regulation_load --corner tt --at vdd=0.7 --at iload=7u --samples 0 -j 1 --out build/datasheet/efficiency.0.7.7u
regulation_load tt iload=7u vdd=0.7: vout_mean_v=1.2117, ripple_mv=34.674, eta_pct=48.185, regulates=1, settle_us=10, toggles=25, edges=80, iin_ua=25.078
exit status 0
wall time 206 s
```

### efficiency.0.8.1u

```
signoff sim bench/datasheet.toml regulation_load --corner tt --at vdd=0.8 --at iload=1u --samples 0 -j 1 --out build/datasheet/efficiency.0.8.1u
regulation_load tt iload=1u vdd=0.8: vout_mean_v=1.2202, ripple_mv=43.146, eta_pct=30.747, regulates=1, settle_us=13.806, toggles=3, edges=80, iin_ua=5.0137
exit status 0
wall time 137 s
```

### efficiency.0.8.2u

```
signoff sim bench/datasheet.toml regulation_load --corner tt --at vdd=0.8 --at iload=2u --samples 0 -j 1 --out build/datasheet/efficiency.0.8.2u
regulation_load tt iload=2u vdd=0.8: vout_mean_v=1.2222, ripple_mv=39.491, eta_pct=35.283, regulates=1, settle_us=10, toggles=6, edges=80, iin_ua=9.102
exit status 0
wall time 174 s
```

### efficiency.0.8.3.5u

```
signoff sim bench/datasheet.toml regulation_load --corner tt --at vdd=0.8 --at iload=3.5u --samples 0 -j 1 --out build/datasheet/efficiency.0.8.3.5u
regulation_load tt iload=3.5u vdd=0.8: vout_mean_v=1.2196, ripple_mv=39.259, eta_pct=39.407, regulates=1, settle_us=10, toggles=10, edges=80, iin_ua=14.134
exit status 0
wall time 183 s
```

### efficiency.0.8.5u

```
signoff sim bench/datasheet.toml regulation_load --corner tt --at vdd=0.8 --at iload=5u --samples 0 -j 1 --out build/datasheet/efficiency.0.8.5u
regulation_load tt iload=5u vdd=0.8: vout_mean_v=1.2181, ripple_mv=39.605, eta_pct=41.394, regulates=1, settle_us=10, toggles=14, edges=80, iin_ua=18.981
exit status 0
wall time 165 s
```

### efficiency.0.8.7u

```
signoff sim bench/datasheet.toml regulation_load --corner tt --at vdd=0.8 --at iload=7u --samples 0 -j 1 --out build/datasheet/efficiency.0.8.7u
regulation_load tt iload=7u vdd=0.8: vout_mean_v=1.2165, ripple_mv=40.664, eta_pct=42.604, regulates=1, settle_us=10, toggles=19, edges=80, iin_ua=25.015
exit status 0
wall time 205 s
```

## 3. Sweep light

### light.1u

```
signoff sim bench/datasheet.toml regulation_load --corner slow_cold --at vdd=0.6 --at iload=1u --samples 0 -j 1 --out build/datasheet/light.1u
regulation_load slow_cold iload=1u vdd=0.6: vout_mean_v=1.2311, ripple_mv=63.305, eta_pct=38.721, regulates=1, settle_us=10, toggles=11, edges=80, iin_ua=5.3162
exit status 0
wall time 218 s
```

### light.2u

```
signoff sim bench/datasheet.toml regulation_load --corner slow_cold --at vdd=0.6 --at iload=2u --samples 0 -j 1 --out build/datasheet/light.2u
regulation_load slow_cold iload=2u vdd=0.6: vout_mean_v=1.2274, ripple_mv=45.453, eta_pct=41.762, regulates=1, settle_us=10, toggles=19, edges=80, iin_ua=9.3704
exit status 0
wall time 244 s
```

### light.3.5u

```
signoff sim bench/datasheet.toml regulation_load --corner slow_cold --at vdd=0.6 --at iload=3.5u --samples 0 -j 1 --out build/datasheet/light.3.5u
regulation_load slow_cold iload=3.5u vdd=0.6: vout_mean_v=1.2297, ripple_mv=66.979, eta_pct=46.307, regulates=1, settle_us=10, toggles=35, edges=80, iin_ua=15.925
exit status 0
wall time 256 s
```

## 4. Sweep limit

### limit.5u

```
signoff sim bench/datasheet.toml regulation_load --corner slow_cold --at vdd=0.6 --at iload=5u --samples 0 -j 1 --out build/datasheet/limit.5u
regulation_load slow_cold iload=5u vdd=0.6: vout_mean_v=1.2189, ripple_mv=72.984, eta_pct=48.137, regulates=1, settle_us=10, toggles=51, edges=80, iin_ua=22.538
exit status 0
wall time 245 s
```

### limit.6u

```
signoff sim bench/datasheet.toml regulation_load --corner slow_cold --at vdd=0.6 --at iload=6u --samples 0 -j 1 --out build/datasheet/limit.6u
regulation_load slow_cold iload=6u vdd=0.6: vout_mean_v=1.2233, ripple_mv=64.536, eta_pct=48.634, regulates=1, settle_us=10, toggles=57, edges=80, iin_ua=24.953
exit status 0
wall time 262 s
```

### limit.7u

```
signoff sim bench/datasheet.toml regulation_load --corner slow_cold --at vdd=0.6 --at iload=7u --samples 0 -j 1 --out build/datasheet/limit.7u
regulation_load slow_cold iload=7u vdd=0.6: vout_mean_v=1.2089, ripple_mv=41.208, eta_pct=48.995, regulates=1, settle_us=10, toggles=64, edges=80, iin_ua=28.134
exit status 0
wall time 276 s
```

### limit.8u

```
signoff sim bench/datasheet.toml regulation_load --corner slow_cold --at vdd=0.6 --at iload=8u --samples 0 -j 1 --out build/datasheet/limit.8u
regulation_load slow_cold iload=8u vdd=0.6: vout_mean_v=1.2013, ripple_mv=30.045, eta_pct=49.31, regulates=1, settle_us=10, toggles=74, edges=80, iin_ua=32.194
exit status 0
wall time 234 s
```

### limit.9u

```
signoff sim bench/datasheet.toml regulation_load --corner slow_cold --at vdd=0.6 --at iload=9u --samples 0 -j 1 --out build/datasheet/limit.9u
regulation_load slow_cold iload=9u vdd=0.6: vout_mean_v=1.1681, ripple_mv=15.185, eta_pct=49.172, regulates=0, settle_us=17.023, toggles=80, edges=80, iin_ua=35.24
exit status 0
wall time 230 s
```

### limit.10u

```
signoff sim bench/datasheet.toml regulation_load --corner slow_cold --at vdd=0.6 --at iload=10u --samples 0 -j 1 --out build/datasheet/limit.10u
regulation_load slow_cold iload=10u vdd=0.6: vout_mean_v=1.0899, ripple_mv=40.072, eta_pct=47.686, regulates=0, settle_us=29.217, toggles=80, edges=80, iin_ua=36.764
exit status 0
wall time 254 s
```

## 5. Sweep curves

### wake.tt

```
signoff sim bench/datasheet.toml wake --corner tt --at vdd=0.6 --samples 0 -j 1 --out build/datasheet/wake.tt
wake tt vdd=0.6: wake_us=27.678, started=1, vout_final_v=1.2083
row wake, met on the schematic: 27.6784 us (at most 50) at tt vdd=0.6
row startup, met on the schematic: 1 1 = started (at least 1) at tt vdd=0.6
exit status 0
wall time 360 s
```

### ripple.fast_hot

```
signoff sim bench/datasheet.toml regulation_load --corner fast_hot --at vdd=0.8 --at iload=5u --samples 0 -j 1 --out build/datasheet/ripple.fast_hot
regulation_load fast_hot iload=5u vdd=0.8: vout_mean_v=1.224, ripple_mv=55.818, eta_pct=21.348, regulates=1, settle_us=10, toggles=13, edges=80, iin_ua=34.872
exit status 0
wall time 131 s
```

## 6. Sweep powerdown

### powerdown.tt.0

```
signoff sim bench/datasheet.toml powerdown --corner tt --at vdd=0.8 --at temp=0 --samples 0 -j 1 --out build/datasheet/powerdown.tt.0
powerdown tt temp=0.0 vdd=0.8: iin_na=2.6105, vout_max_mv=7.4465e-08
row ipd, met on the schematic: 2.61052 nA (at most 150) at tt temp=0.0 vdd=0.8
row ipd_stretch, met on the schematic: 2.61052 nA (at most 20) at tt temp=0.0 vdd=0.8
exit status 0
wall time 20 s
```

### powerdown.tt.25

```
signoff sim bench/datasheet.toml powerdown --corner tt --at vdd=0.8 --at temp=25 --samples 0 -j 1 --out build/datasheet/powerdown.tt.25
powerdown tt temp=25.0 vdd=0.8: iin_na=4.1687, vout_max_mv=1.526e-07
row ipd, met on the schematic: 4.16867 nA (at most 150) at tt temp=25.0 vdd=0.8
row ipd_stretch, met on the schematic: 4.16867 nA (at most 20) at tt temp=25.0 vdd=0.8
exit status 0
wall time 17 s
```

### powerdown.tt.50

```
signoff sim bench/datasheet.toml powerdown --corner tt --at vdd=0.8 --at temp=50 --samples 0 -j 1 --out build/datasheet/powerdown.tt.50
powerdown tt temp=50.0 vdd=0.8: iin_na=11.2, vout_max_mv=1.4193e-06
row ipd, met on the schematic: 11.1998 nA (at most 150) at tt temp=50.0 vdd=0.8
row ipd_stretch, met on the schematic: 11.1998 nA (at most 20) at tt temp=50.0 vdd=0.8
exit status 0
wall time 19 s
```

### powerdown.tt.70

```
signoff sim bench/datasheet.toml powerdown --corner tt --at vdd=0.8 --at temp=70 --samples 0 -j 1 --out build/datasheet/powerdown.tt.70
powerdown tt temp=70.0 vdd=0.8: iin_na=28.952, vout_max_mv=7.7181e-06
row ipd, met on the schematic: 28.9517 nA (at most 150) at tt temp=70.0 vdd=0.8
row ipd_stretch, missed on the schematic: 28.9517 nA (at most 20) at tt temp=70.0 vdd=0.8
exit status 0
wall time 18 s
```

### powerdown.slow_cold.0

```
signoff sim bench/datasheet.toml powerdown --corner slow_cold --at vdd=0.8 --at temp=0 --samples 0 -j 1 --out build/datasheet/powerdown.slow_cold.0
powerdown slow_cold temp=0.0 vdd=0.8: iin_na=2.4085, vout_max_mv=1.4641e-07
row ipd, met on the schematic: 2.40853 nA (at most 150) at slow_cold temp=0.0 vdd=0.8
row ipd_stretch, met on the schematic: 2.40853 nA (at most 20) at slow_cold temp=0.0 vdd=0.8
exit status 0
wall time 18 s
```

### powerdown.slow_cold.25

```
signoff sim bench/datasheet.toml powerdown --corner slow_cold --at vdd=0.8 --at temp=25 --samples 0 -j 1 --out build/datasheet/powerdown.slow_cold.25
powerdown slow_cold temp=25.0 vdd=0.8: iin_na=2.8136, vout_max_mv=1.9994e-07
row ipd, met on the schematic: 2.81365 nA (at most 150) at slow_cold temp=25.0 vdd=0.8
row ipd_stretch, met on the schematic: 2.81365 nA (at most 20) at slow_cold temp=25.0 vdd=0.8
exit status 0
wall time 14 s
```

### powerdown.slow_cold.50

```
signoff sim bench/datasheet.toml powerdown --corner slow_cold --at vdd=0.8 --at temp=50 --samples 0 -j 1 --out build/datasheet/powerdown.slow_cold.50
powerdown slow_cold temp=50.0 vdd=0.8: iin_na=4.7803, vout_max_mv=6.7764e-07
row ipd, met on the schematic: 4.78032 nA (at most 150) at slow_cold temp=50.0 vdd=0.8
row ipd_stretch, met on the schematic: 4.78032 nA (at most 20) at slow_cold temp=50.0 vdd=0.8
exit status 0
wall time 13 s
```

### powerdown.slow_cold.70

```
signoff sim bench/datasheet.toml powerdown --corner slow_cold --at vdd=0.8 --at temp=70 --samples 0 -j 1 --out build/datasheet/powerdown.slow_cold.70
powerdown slow_cold temp=70.0 vdd=0.8: iin_na=10.029, vout_max_mv=3.0095e-06
row ipd, met on the schematic: 10.0286 nA (at most 150) at slow_cold temp=70.0 vdd=0.8
row ipd_stretch, met on the schematic: 10.0286 nA (at most 20) at slow_cold temp=70.0 vdd=0.8
exit status 0
wall time 18 s
```

### powerdown.fast_hot.0

```
signoff sim bench/datasheet.toml powerdown --corner fast_hot --at vdd=0.8 --at temp=0 --samples 0 -j 1 --out build/datasheet/powerdown.fast_hot.0
powerdown fast_hot temp=0.0 vdd=0.8: iin_na=4.6371, vout_max_mv=6.1189e-09
row ipd, met on the schematic: 4.63712 nA (at most 150) at fast_hot temp=0.0 vdd=0.8
row ipd_stretch, met on the schematic: 4.63712 nA (at most 20) at fast_hot temp=0.0 vdd=0.8
exit status 0
wall time 22 s
```

### powerdown.fast_hot.25

```
signoff sim bench/datasheet.toml powerdown --corner fast_hot --at vdd=0.8 --at temp=25 --samples 0 -j 1 --out build/datasheet/powerdown.fast_hot.25
powerdown fast_hot temp=25.0 vdd=0.8: iin_na=14.554, vout_max_mv=4.9095e-07
row ipd, met on the schematic: 14.5541 nA (at most 150) at fast_hot temp=25.0 vdd=0.8
row ipd_stretch, met on the schematic: 14.5541 nA (at most 20) at fast_hot temp=25.0 vdd=0.8
exit status 0
wall time 16 s
```

### powerdown.fast_hot.50

```
signoff sim bench/datasheet.toml powerdown --corner fast_hot --at vdd=0.8 --at temp=50 --samples 0 -j 1 --out build/datasheet/powerdown.fast_hot.50
powerdown fast_hot temp=50.0 vdd=0.8: iin_na=52.616, vout_max_mv=3.7018e-06
row ipd, met on the schematic: 52.616 nA (at most 150) at fast_hot temp=50.0 vdd=0.8
row ipd_stretch, missed on the schematic: 52.616 nA (at most 20) at fast_hot temp=50.0 vdd=0.8
exit status 0
wall time 24 s
```

### powerdown.fast_hot.70

```
signoff sim bench/datasheet.toml powerdown --corner fast_hot --at vdd=0.8 --at temp=70 --samples 0 -j 1 --out build/datasheet/powerdown.fast_hot.70
powerdown fast_hot temp=70.0 vdd=0.8: iin_na=135.45, vout_max_mv=2.0652e-05
row ipd, met on the schematic: 135.454 nA (at most 150) at fast_hot temp=70.0 vdd=0.8
row ipd_stretch, missed on the schematic: 135.454 nA (at most 20) at fast_hot temp=70.0 vdd=0.8
exit status 0
wall time 19 s
```
