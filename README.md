# Sunlift

Sunlift is a switched-capacitor step-up macro for SKY130 (sky130A). It lifts the 0.6 to 0.8 V storage
node of a small energy harvester to a regulated 1.2 V rail for an IoT sensor node at 5 uA, and has a
power-down pin. A two-stage cross-coupled charge pump (3x ideal) is driven from the input by a
self-timed clock generator. A StrongARM comparator with an SR latch, supplied from the output, compares
half the output with a 0.6 V reference on each clock edge and skips pump pulses while the output is
high. The pump's PMOS switches use forward body bias: each n-well is kicked toward its gate while the
switch conducts and returned to its source when it is off. The pump core is drawn in Magic and signed
off on its own (DRC, LVS, extracted output current); the whole macro is simulated with the pump's
schematic, with its first estimates of the junction areas (section 4). A real-number SystemVerilog
model, fitted by Python to block simulations, stands for the macro in system simulation and runs the
sensor node's burst load over milliseconds (section 5). The datasheet is `doc/datasheet.md`.

Of the specification's locked rows, the macro (schematic) meets regulation at 5 uA at every corner and
both ends of the input, the mean output over corners and mismatch, the ripple on the pump schematic (in
the window of the bench `regulation` and over a steady window), the enabled and power-down currents, the
wake-up time and the model's agreement at typical; it misses the efficiency from 0.6 V at fast_hot (26.2
% against 40 %) and the start-up from power-down at 0.8 V at tt and slow_cold (the runs do not finish:
at the power-down exit both plates fall at once and every top plate goes below ground); with the drawn
pump in place of its schematic, the ripple at fast_hot and 0.8 V fails the 60 mV limit (pending
`pump_layout_in_macro`). The ripple rows run without mismatch, and over the eight mismatch samples at
fast_hot and 0.8 V the ripple reads up to 65.1 mV. Every row not met, and every part of the plan not yet
built, is listed with its best figure in `signoff/pending`, which `make test` prints. The control of
architecture revision 3 (a power-good, gate phases for the pump's held PMOS, a counted power-down exit)
was built and run but is not in the macro; `doc/failures.md` section 7 keeps what it showed, and earlier
variants are in its other sections.

## 1. Block diagram

The blocks and their ports are shown below. Each leaf is an xschem schematic in `xschem/`; the top
`sunlift` is hand-written SPICE in `spice/sunlift.spice`.

```
 clk, pd --> sunlift_clkgen (vin) -- pa, pb --------> sunlift_pump (2 stages, MIM, FBB) --+--> vout
              ^ hi, lo     | cmp, cmpb                ^ pd                                |
              |            v                                                              |
           sunlift_comp (StrongARM + SR latch from vout) <-- fb -- sunlift_div <----------+
              ^ vref (2 pF MIM inside)                             sunlift_clamp <-- pd --+
```

The macro ports are listed in the following table.

| port | direction | level | function |
|---|---|---|---|
| vin | supply | 0.6 to 0.8 V | storage node, supplies every block |
| vss | supply | 0 V | ground and substrate |
| vout | output | 1.2 V | regulated rail, 200 pF decoupling outside the macro |
| clk | input | 0 to vin, 2 MHz, duty 35 to 65 % | both edges open a decision |
| vref | input | 0.6 V | reference, through its source impedance (benches: 100 kOhm) |
| pd | input | 0 to vin | 1 = power-down: phases parked high, divider open, output clamped |

Each clock edge opens one decision. clkgen raises `cmp`, the comparator answers on `hi` (fb above
vref: hold) or `lo` (run), and clkgen toggles the phase pair on `lo` and holds it on `hi`. An edge
that finds the decision still open toggles the phases there and ignores the late result; the next
decision opens only after both result lines have been seen low. The phase flip-flop ends each toggle
request itself, so the decision after a toggle or a time-out opens as early as after a hold and one
late result cannot make the next one late. The comparator's SR latch is cleared
by the StrongARM's precharge, so no result outlives its decision. `pa` and `pb` are exact complements
with simultaneous edges, because dead time makes the cross-coupled PMOS conduct backwards.

## 2. Results

The table below gives every row of `signoff/sunlift.toml`, locked and project rows alike: its limit, the
worst figure at each corner over the input points and mismatch samples it runs, the margin of the worst
of all (negative: missed) and the netlist it came from. It was written by `scripts/results_table.py`
from the `signoff run signoff/sunlift.toml` that `.ci/run` made in a fresh clone of affafef on
2026-12-27 (the spec check took 80 min on 8 cores; verdict SIGNOFF OPEN, every miss on the pending
list). The table is the same, figure for figure, as the one that the `.ci/run` of e296c69 gave on
2026-12-26, less the row vout_mean_mismatch_cold, which has since moved to `make sweeps` (below). Transistor figures are from the
schematic: transistor netlists from xschem, estimated wire loads and estimated junction areas. The rows
`model_wake_time`, `burst_vout_low` and `burst_vout_high` are figures of the real-number model, and
`model_wake` compares the model with the schematic; the table's source column names the netlists the
model was fitted to. Rows that are missed stand in `signoff/pending` with their reason. `startup`,
`exit_junction` and `exit_top_plate` gave no figure because the tt and slow_cold 0.8 V wake runs timed
out; the other four wake runs read a largest pump junction of 575 to 742 mV and a lowest top plate of
-0.569 to -0.742 V over the power-down exit (review D2, G4). Every whole-macro bench fails when vout at
its first point is not its deck's start level within 50 mV; the regulation bench also prints the input
current and the output's own drain over the holds between toggles. In this run, at fast_hot 0.6 V (the
efficiency row) the pump toggled on every second edge and the phases never held for a whole clock
period, and at fast_hot 0.8 V the input drew 13.8 uA and vout lost 2.03 uA beyond the load while the
phases were held (twelve holds): the held clock generator and the held pump's back-current of review D1,
which set the 26.2 % at fast_hot.

The row vout_mean_mismatch_cold (the mean output over 24 mismatch samples at slow_cold and 0.6 V, the
covering run of review H1) runs outside CI, in `make sweeps` (`bench/sweeps.toml`, recorded in
`doc/sweeps_runs.md`): with it in the sign-off, `.ci/run` did not finish within the 7200 s that CI
allows. In its run of 2026-12-27 at commit 22c33df (schematic, 2645 s on 8 cores) every one of the 24
samples regulated, with a mean output of 1.198 to 1.217 V and a ripple of 15.0 to 23.7 mV in the bench's
window, the same figures as in the `.ci/run` of e296c69, whose sign-off still held that row.

| row | limit | unit | tt | slow_cold | fast_hot | margin | source |
|---|---|---|---|---|---|---|---|
| function_tt | >= 1 | 1 = regulating | 1 |  |  | +0 | schematic |
| function | >= 1 | 1 = regulating | 1 | 1 | 1 | +0 | schematic |
| vout_mean | 1.125 to 1.275 | V | 1.221 | 1.216 | 1.231 | +0.0439 | schematic |
| vout_mean_mismatch | 1.125 to 1.275 | V | 1.22 | 1.211 | 1.232 | +0.0429 | schematic |
| ripple | <= 60 | mV pk-pk | 40.6 | 32.09 | 57.5 | +2.5 | schematic |
| efficiency | >= 40 | % | 52.28 | 48.84 | 26.23 | -13.8 | schematic |
| efficiency_typical_stretch (stretch) | >= 55 | % | 52.28 |  |  | -2.72 | schematic |
| iq_enabled | <= 1300 | nA | 1125 |  |  | +175 | schematic |
| ipd | <= 150 | nA | 28.89 | 9.957 | 135.2 | +14.8 | schematic |
| ipd_stretch (stretch) | <= 20 | nA | 3.993 | 2.654 | 14.33 | +5.67 | schematic |
| wake | <= 50 | us | 26.99 | 45.32 | 21.61 | +4.68 | schematic |
| startup | >= 1 | 1 = started |  |  |  | no figure |  |
| model_wake | <= 15 | % | 1.251 |  |  | +13.7 | schematic |
| ripple_steady | <= 60 | mV pk-pk | 39.44 | 30.55 | 52.68 | +7.32 | schematic |
| function_duty35 | >= 1 | 1 = regulating |  | 1 |  | +0 | schematic |
| function_duty65 | >= 1 | 1 = regulating |  | 1 |  | +0 | schematic |
| exit_junction | <= 300 | mV |  |  |  | no figure |  |
| exit_top_plate | >= -0.1 | V |  |  |  | no figure |  |
| restart_charged | >= 1 | 1 = settled |  | 1 |  | +0 | schematic |
| restart_pd_pulse | >= 1 | 1 = settled |  | 1 |  | +0 | schematic |
| restart_clock_pause | >= 1 | 1 = settled |  | 1 |  | +0 | schematic |
| load_step_low | >= 1.125 | V |  | 1.192 | 1.194 | +0.067 | schematic |
| load_step_high | <= 1.275 | V |  | 1.239 | 1.218 | +0.0361 | schematic |
| model_wake_time | <= 50 | us | 27.33 | 40.62 | 22.54 | +9.38 | schematic |
| burst_vout_low | >= 1.125 | V | 1.193 |  |  | +0.0679 | schematic |
| burst_vout_high | <= 1.275 | V | 1.219 |  |  | +0.0561 | schematic |
| div_ratio | 0.495 to 0.505 | V/V | 0.4988 | 0.4983 | 0.4992 | +0.00325 | schematic |
| div_current | <= 60 | nA | 50.74 | 59.62 | 44.15 | +0.378 | schematic |
| div_powerdown | <= 1 | nA | 0.04104 | 0.07019 | 0.06536 | +0.93 | schematic |
| clamp_discharge | <= 20 | us | 1.568 | 10.21 | 0.6462 | +9.79 | schematic |
| clamp_leakage | <= 1 | nA | 0.01261 | 0.002128 | 0.2538 | +0.746 | schematic |
| clkgen_toggles | <= 0 | toggles | 0 | 1 | 0 | -1 | schematic |
| clkgen_double_toggles | <= 0 | half periods | 0 | 1 | 0 | -1 | schematic |
| clkgen_phase_skew | <= 10 | ns | 6.242 | 51.18 | 4.047 | -41.2 | schematic |
| clkgen_timeout_delay | <= 100 | ns | 24.27 | 173.7 | 11.25 | -73.7 | schematic |
| clkgen_hold_current | <= 300 | nA | 661.4 | 541.5 |  | -361 | schematic |
| clkgen_hold_current_hot | <= 1500 | nA |  |  | 1.044e+04 | -8.94e+03 | schematic |
| clkgen_driver_ion | >= 300 | uA |  | 249.8 |  | -50.2 | schematic |
| clkgen_driver_ion_n | >= 300 | uA |  | 265.9 |  | -34.1 | schematic |
| clkgen_driver_ioff_n | <= 30 | nA |  |  | 2.401 | +27.6 | schematic |
| clkgen_driver_ioff_p | <= 750 | nA |  |  | 3340 | -2.59e+03 | schematic |
| comp_decision_time | <= 150 | ns | 23.81 | 68.64 | 12.9 | +81.4 | schematic |
| comp_decision_time_mismatch | <= 150 | ns | 24.21 | 71.63 | 13.2 | +78.4 | schematic |
| comp_reset_time | <= 15 | ns | 2.784 | 7.572 | 1.95 | +7.43 | schematic |
| comp_charge | <= 80 | fC | 66.62 | 62.97 | 77.11 | +2.89 | schematic |
| comp_wrong_line | <= 0.1 | V | 0.002172 | 0.006075 | 0.001652 | +0.0939 | schematic |
| comp_fresh_results | <= 0 | decisions | 0 | 0 | 0 | +0 | schematic |
| comp_offset | <= 5 | mV | 3.803 | 3.723 | 3.749 | +1.2 | schematic |
| comp_hi_floor | >= 0.95 | V | 1.014 | 1.053 | 1.004 | +0.0542 | schematic |
| comp_hi_floor_top | <= 1.1 | V | 1.051 | 1.072 | 1.033 | +0.0278 | schematic |
| comp_supply_errors | <= 0 | decisions | 0 | 0 | 0 | +0 | schematic |
| comp_supply_errors_mismatch | <= 0 | decisions | 0 | 0 | 0 | +0 | schematic |
| comp_supply_misses | <= 0 | decisions | 0 | 0 | 0 | +0 | schematic |
| comp_both_lines | <= 0 | decisions | 0 | 0 | 0 | +0 | schematic |
| comp_kickback | <= 1 | mV | 0.4984 | 0.7389 | 0.4458 | +0.261 | schematic |
| pump_current_1v15 | >= 10 | uA | 20.22 | 10.12 | 31.34 | +0.119 | schematic |
| pump_mean_current | >= 13 | uA | 22.92 | 11.99 | 35.19 | -1.01 | schematic |
| pump_step | <= 40 | mV | 26.02 | 13.24 | 44.02 | -4.02 | schematic |
| pump_charge_ratio | 3 to 3.26 | C/C | 3.224 | 3.477 | 3.326 | -0.217 | schematic |
| pump_junction_forward | <= 300 | mV | 125.3 | 137.9 | 71.79 | +162 | schematic |
| pump_switch_junction | <= 300 | mV | 557.1 | 439 | 645.4 | -345 | schematic |
| pump_oxide | <= 1.95 | V | 0.5571 | 0.507 | 0.6454 | +1.3 | schematic |
| pump_hold_current | <= 300 | nA | 34.34 | 0.3213 | 3906 | -3.61e+03 | schematic |

The pump core's own configuration, `signoff/sunlift_pump.toml` (kind analog, the lock's three
corners), ends in SIGNOFF PASS: zero errors in the kit's KLayout deck and Magic's full rules, an LVS
match (28 devices, 6 ports), a capacitance extraction (4.8 pF of wiring) and the output current at
1.15 V on the extracted layout, 20.65 / 10.08 / 32.11 uA at tt / slow_cold / fast_hot (limit 10 uA),
against 20.22 / 10.11 / 31.31 uA on the schematic with the drawn junctions. The cell is
372 x 139 um (51,812 um2). Its layout is shown in `doc/sunlift_pump_layout.png`.

Four planted faults, each a patch that signoff applies to a copy, are listed in the following table.

| fault | slip | caught by |
|---|---|---|
| `fly_cap_small` | a stage-1 flying capacitor typed 72 um square against its 85.2 um twin | row `pump_current_1v15` (slow_cold) |
| `fly_caps_half` | every flying capacitor typed at half its area | row `model_wake_time`: the model fitted to the pump wakes late |
| `model_two_vin` | the model's pump charge per toggle taken from 2 vin in place of 3 vin | row `model_wake` |
| `small_flying_cap` | a stage-1 flying capacitor drawn smaller than its twin | LVS of `signoff/sunlift_pump.toml` |

## 3. Commands

    make sim        # one regulation run at typical 0.6 V, its figures, and build/startup_tt.png
    make test       # netlists, layout, unit tests, signoff run on both configurations, signoff/pending
    make layout     # the pump core in Magic (build/layout) and doc/sunlift_pump_layout.png
    make crossings  # each block's shortest bench at the crossings of the ranges, into doc/crossings.md
    make sweeps     # mismatch sweeps longer than CI allows, into doc/sweeps_runs.md
    make burst      # the model's burst load at typical 0.6 V, and the model against the transistors
    make datasheet  # the datasheet's sweeps and plots (about 40 minutes on three cores)
    make model-lint # Verilator lint of the model
    make extraction # the pump's extraction with its fingers merged, for runs on the drawn pump

`.ci/run` installs what these use and runs `make test`. `make sim` and `make test` install the Python
packages they import when they are missing.

## 4. Tools

Sunlift needs ngspice (45), xschem, Magic, KLayout (its Python module, through `$PYTHON_EXE`), Icarus
Verilog and Verilator for the model, Python 3 with NumPy, Matplotlib and pytest, GNU make, the sky130A kit under `$PDK_ROOT`, and `signoff`, the
sign-off command installed on the machine. The last line of `signoff run` is the verdict: only SIGNOFF
PASS is signed off. The xschem leaf schematics of the pump, clock generator and comparator are typed out
by `xschem/gen_pump.py`, `xschem/gen_clkgen.py` and `xschem/gen_comp.py`; edit those scripts, not the
generated `.sch` files. `doc/sunlift_pump_layout.png` is generated by `make layout` and committed.

Every simulation of `signoff/sunlift.toml` runs with ngspice's chgtol at 1e-15 C (its `[spice]`
options). At the default chgtol a time step could cross the clock generator's whole edge-window
chain at fast_hot, so that edge's decision was lost in the simulation (`doc/failures.md` section
4). With the tighter tolerance the power-down exit of review D2 stopped the wake runs, so
`bench/wake.sp` adds 1 TOhm from every node to ground (rshunt, 1 pA a node at 1 V), which carries
its runs at 0.6 V through; in the other benches those shunts stopped a precharged start at slow_cold.

The pump's p-well-to-tub junctions have their anode off ground. There the kit's pw2dn card, with its
1e-12 Ohm series resistance, makes ngspice-45 create and lose charge, so `make netlist` appends to the
pump netlist the kit's own card without that resistance, read from `$PDK_ROOT` at build time. Magic
extracts no well junction, so the pump's LVS compares the layout with the schematic less its junction
diodes (the Makefile checks that they are the drawn ones by name), and the pump's extracted bench ties
the drawn junctions to the cell. The pump schematic keeps its first estimates of those junctions (for
instance 1250 um2 of p-well a stage against 1005 um2 drawn): with the drawn figures the whole-macro wake
runs at slow_cold 0.6 V and tt 0.8 V had not finished after 14 minutes, where they take 3 to 5 with the
estimates. The pump's extraction with its fingers merged (`make extraction`) and the drawn junctions
tied to it ran in the macro at tt (regulation at 0.6 V, wake at 0.6 and 0.8 V), but the wake run at
slow_cold 0.6 V stopped with "timestep too small", on this clock generator, on the one with the exit
sequence and on the one with the exit sequence and the faster decision path, so the macro stays on the
schematic (pending `pump_layout_in_macro`).

## 5. Model

`model/sunlift.sv` is a real-number SystemVerilog model of the macro, and `model/fit.py` fits it to
block simulations (`model/decks/`) at the corner it is given: the pump's charge per toggle in and out
against vout (least squares, second order in the headroom), the comparator's timing and offset, the
clock generator's delays and currents, and the divider's and clamp's currents. It is the bench `model`
of `signoff/sunlift.toml`. It then runs the model's wake-up in Icarus and the transistors' wake-up
(`bench/wake.sp`) through the same netlists, and measures both with the same function of
`scripts/measure.py`. The sign-off runs that bench at typical (row `model_wake`); at the other corners
it runs the bench `model_fit`, the same fit and model wake-up without the transistors' run, since the
bench `wake` runs that deck there. The figures below are schematic against model, at 0.6 V, from the
`.ci/run` of section 2: the bench `model` at tt, and at the other corners `model_fit` against `wake`.

| corner | model wake-up | transistor wake-up | difference |
|---|---|---|---|
| tt | 27.33 us | 26.99 us | 1.3 % (row `model_wake`, at most 15 %) |
| slow_cold | 40.62 us | 45.32 us | 10.4 % |
| fast_hot | 22.54 us | 21.61 us | 4.3 % |

`make burst` runs the model, fitted at tt and 0.6 V, for 60 ms with the sensor node's duty cycle
(5 uA for 1 ms in every 10 ms, no load between). Over the last five periods the model's output stays
between 1.193 and 1.219 V, its mean input current is 3.23 uA and its efficiency over whole periods is
31.2 %; these are model figures (rows `burst_vout_low` and `burst_vout_high`). In the same run the
transistors and the model simulated the burst's first 50 us: 3455 s and 1.0 s per simulated ms, a
ratio of about 3400, most of the model's time there being the simulator's start-up. Over the whole
60 ms the model took 0.61 s per simulated ms, about 5600 times faster than the transistors. The burst
is plotted in `doc/burst_model.png`.

## 6. Run times

`.ci/run` in a fresh clone of affafef (2026-12-27, with an empty HOME, nothing else running) took 5371
s: the spec check 4772 s, the fault runs 521 s, the pump's own sign-off under two minutes. That is
within the 7200 s that CI allows but over the 30-minute aim (pending `run_time`). In that run, one
ngspice thread a run and eight at a time, the 31 regulation runs took 471 to 838 s each (each ending 40
us after the output first reaches 1.15 V), the duty-limit regulation runs 675 and 750 s, idle 752 s,
the wake runs up to 748 s with two (tt and slow_cold at 0.8 V) stopped at their 20-minute limit, the
restart runs 485 to 654 s, regulation_load 402 to 513 s, the load step about 310 s, power-down 31 to
37 s, and the block benches up to 200 s. The model bench at tt took 690 s with its transistor wake-up,
model_fit 160 to 219 s a corner, and the burst bench 313 s. signoff runs the specification's rows
first and then the project's in the order of `signoff/sunlift.toml`, whose whole-macro rows come before
the block rows, so the short block benches fill the cores at the end.

On the same machine the `.ci/run` of e296c69 took 7284 s (the spec check 6117 s, the faults 1097 s),
and the landing's CI run of that commit did not finish within 7200 s. That sign-off also held the 16
samples of vout_mean_mismatch_cold beyond the eight of vout_mean_mismatch (about 11 minutes each at
slow_cold) and a transistor wake-up in the model bench at every corner; the sweep now runs in `make
sweeps` (44 minutes on 8 cores), and the model bench's transistor wake-up only at tt. Earlier on
2026-12-26, on a machine about twice as fast, the same sign-off with those rows had taken 3320 s (the
`.ci/run` of 9375b18). On this machine a lone regulation run at slow_cold 0.6 V took 408 s, against 733 s
with eight at a time in the CI run. ngspice spends about three quarters of such a run loading the
devices (208,000 Newton iterations over 32,700 time points), and the clock generator's 363 transistors
are most of them; the plan allowed 1.5 min for a whole-macro run. Options tried on the first 12 us of
that run, outside the sign-off: bypass = 1 cut the analysis time by 9 %, the KLU solver by 4 %, and
itl4 = 30 or 100 changed nothing (no time point needed ten iterations). None is adopted: each moves the
time steps, and with them figures within a few mV of their limits, such as the ripple at fast_hot.

## 7. Documents

- `doc/design_review.rst`: each review finding with its failing case, severity, fix, covering run and result.
- `doc/failures.md`: design failures met, with cause and fix, including the variants not adopted.
- `doc/datasheet.md`: the datasheet, with its plots `doc/datasheet_*.png` and `doc/burst_model.png` and
  the record of its sweeps, `doc/datasheet_runs.md` (`make datasheet`, `make burst`).
- `doc/crossings.md`: the block benches at the crossings of the ranges (`make crossings`).
- `doc/sweeps_runs.md`: the mismatch sweeps longer than CI allows (`make sweeps`).
- `doc/startup_tt.png`: start-up at typical, 0.6 V, 5 uA (schematic, from `make sim` in a fresh clone of this design).
- `doc/sunlift_pump_layout.png`: the drawn pump core (generated by `make layout`).
