# Sunlift plan-review findings and their runs

Each finding of the plan review is listed below with the run that shows it mended and its result at
typical. Figures are schematic-level, from the `signoff run signoff/sunlift.toml` recorded in the
README unless a row names another run.

| finding | run | result at typical |
|---|---|---|
| R1 fixed decision delay | `clkgen_timing` (rows clkgen_toggles, clkgen_double_toggles, clkgen_timeout_delay); `regulation` ripple at fast_hot 0.8 V | met: 0 missing, extra or double toggles with the result early, late, absent and swept across the edge; ripple at fast_hot 0.8 V 63.3 mV, missed (pending) |
| R2 kickback on vref | `comp_kickback` (row comp_kickback) | met: 0.48 mV left at the next decision |
| R3 deep n-well bias | `pump_strength` (rows pump_junction_forward, pump_oxide), start-up from 0 V and running | met: largest forward junction voltage 125 mV, largest oxide voltage 0.56 V |
| R4 well returns above vin | `powerdown` at fast_hot 0.8 V 70 C (row ipd) | met: 135.5 nA at fast_hot 70 C (29.0 nA at tt); the pump grounds stage 1 p-well and plates in power-down |
| R5 vout-domain state locking start-up | `comp_supply` (rows comp_hi_floor, comp_supply_errors); `wake` | met: hi first rises at vout 1.08 V, no wrong result over the ramp; wake met at 0.6 V at every corner (27.5 us tt); the wake cases from a charged output, a pd pulse and a clock pause are not benched yet |
| R6 ratioed level shifter | `comp_supply` quiescent currents; `idle` (row iq_enabled) | met for the shifters (no static path: 0.26 nA from vout in reset); idle 1426 nA, missed (pending) |
| B1 wake-up budget without load | `pump_strength` at slow_cold (rows pump_current_1v15, pump_mean_current); `wake` | at slow_cold the pump gives 10.1 uA at 1.15 V (met) and 12.0 uA mean (missed, pending); wake 45.4 us at slow_cold 0.6 V, met |
| B2 clkgen timing against power-down leakage | `clkgen_timing`; `powerdown` at fast_hot | timing met at tt (timeout toggle 24 ns after the edge); power-down met; clkgen leaks 13 uA enabled at fast_hot (pending) |
| B3 decision rate at idle | `idle` at tt 0.6 V (row iq_enabled); comparator charge a decision (row comp_charge) | idle rate built; comparator 62.8 fC a decision, met; idle 1426 nA against 1300 nA, missed (pending) |
| B4 CI time budget | the CI run | missed: whole-macro runs take 150 to 380 s with eight in parallel, the whole signoff run 28 min |
