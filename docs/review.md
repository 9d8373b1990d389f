# Sunlift plan-review findings and their runs

Each finding of the plan review is listed below with the run that shows it mended and its result at
typical. Figures are schematic-level, from the `signoff run signoff/sunlift.toml` recorded in the
README unless a row names another run.

| finding | run | result at typical |
|---|---|---|
| R1 fixed decision delay | `clkgen_timing` (rows clkgen_toggles, clkgen_double_toggles, clkgen_timeout_delay); `regulation` ripple at fast_hot 0.8 V | RESULT_R1 |
| R2 kickback on vref | `comp_kickback` (row comp_kickback) | RESULT_R2 |
| R3 deep n-well bias | `pump_strength` (rows pump_junction_forward, pump_oxide), start-up from 0 V and running | RESULT_R3 |
| R4 well returns above vin | `powerdown` at fast_hot 0.8 V 70 C (row ipd) | RESULT_R4 |
| R5 vout-domain state locking start-up | `comp_supply` (rows comp_hi_floor, comp_supply_errors); `wake` | RESULT_R5 |
| R6 ratioed level shifter | `comp_supply` quiescent currents; `idle` (row iq_enabled) | RESULT_R6 |
| B1 wake-up budget without load | `pump_strength` at slow_cold (rows pump_current_1v15, pump_mean_current); `wake` | RESULT_B1 |
| B2 clkgen timing against power-down leakage | `clkgen_timing`; `powerdown` at fast_hot | RESULT_B2 |
| B3 decision rate at idle | `idle` at tt 0.6 V (row iq_enabled); comparator charge a decision (row comp_charge) | RESULT_B3 |
| B4 CI time budget | the CI run | RESULT_B4 |
