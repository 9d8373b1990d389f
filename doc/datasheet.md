# Sunlift datasheet

Switched-capacitor step-up macro, 0.6 to 0.8 V in, regulated 1.2 V out, SKY130 (sky130A).

## 1. Description

Sunlift lifts the 0.6 to 0.8 V storage node of a small energy harvester to a regulated 1.2 V rail for an
IoT sensor node at 5 uA of load. A two-stage cross-coupled charge pump with MIM flying capacitors
(3x ideal ratio) is driven from the input by a self-timed clock generator. A StrongARM comparator with an
SR latch, supplied from the output, compares half the output with a 0.6 V reference on each edge of an
external 2 MHz clock and skips pump pulses while the output is high. The pump's PMOS transfer switches
use forward body bias. Each n-well is kicked toward its gate while the switch conducts and is returned
to its source when the switch is off. A power-down pin parks the pump, opens the divider and clamps the output.

Every figure in this datasheet comes from ngspice simulation of the schematic netlists on the kit's
models, with estimated wire loads and estimated junction areas, unless it is marked as extracted or as
coming from the real-number model (sections 8.1 and 10.4). No silicon has been measured. The pump core is drawn and its extracted output current is given in
section 9, but the whole macro has been simulated only with the pump's schematic.

## 2. Features

The following list gives the main figures at typical (tt, 25 C) and 0.6 V unless another point is named.
The worst case over the corners is in section 7.

- Regulated 1.2 V output, mean 1.210 V at 5 uA, untrimmed, within 1.2 V plus or minus 75 mV at every
  corner, over eight mismatch samples a corner and over 24 at slow_cold (`make sweeps`).
- 52.3 % efficiency at 5 uA counting every block's input current and the clock and reference sources.
- 1125 nA input current enabled at no load, with an idle rate that opens a decision on every second
  clock edge at tt (section 3). The figure is the mean over the two toggle cycles of the output's limit
  cycle in the 100 us record of the bench `idle`, and it moves with that limit cycle, whose cycles
  differ widely at no load.
- Power-down input current 29 nA at 0.8 V and 70 C with the clock running (135 nA at fast_hot).
- Wake-up from power-down in 27.0 us at 5 uA (45.3 us at slow_cold).
- No analog bias circuit and no oscillator. The comparator is dynamic, the divider draws about 50 nA, and
  the clock and the 0.6 V reference come from the node.
- Output clamp to ground in power-down.
- Pump core drawn in 372 x 139 um.

## 3. Block diagram

The macro contains five leaf blocks under a hand-written SPICE top cell, as shown below.

```
 clk, pd --> sunlift_clkgen (vin) -- pa, pb --------> sunlift_pump (2 stages, MIM, FBB) --+--> vout
              ^ hi, lo     | cmp, cmpb                ^ pd                                |
              |            v                                                              |
           sunlift_comp (StrongARM + SR latch from vout) <-- fb -- sunlift_div <----------+
              ^ vref (2 pF MIM inside)                             sunlift_clamp <-- pd --+
```

The blocks are described in the following table.

| block | function |
|---|---|
| sunlift_clkgen | Supplied from vin. Opens a decision on each clock edge, toggles the phase pair pa, pb on `lo` and holds it on `hi`, toggles once at the next edge when no result came, and parks both phases high in power-down. After 16 holds in a row it opens a decision only on every fourth edge at fast_hot and on every second at tt and slow_cold, where a glitch of its edge counter's decode opens one more (`signoff/pending` idle_rate_decode). |
| sunlift_pump | Two cascaded cross-coupled stages with MIM flying capacitors of about 14.6 pF (85.2 x 85.2 um each), nfet_01v8_lvt switches in a deep n-well tub a stage, pfet_01v8_lvt switches at L 0.35 um in their own n-wells with forward body bias. |
| sunlift_div | res_xhigh_po divider that halves the output, compensated by equal MIM capacitors. A series PMOS opens it in power-down. |
| sunlift_comp | StrongARM comparator and SR latch supplied from vout, with level shifters to and from the vin domain. `hi` cannot assert below about 1.0 V of output, so the pump runs during start-up. |
| sunlift_clamp | NMOS that discharges vout and holds it near ground in power-down. |

## 4. Pin description

The macro pins, their levels and the source impedances used by every whole-macro testbench are listed
in the following table.

| pin | direction | level | testbench source or load |
|---|---|---|---|
| vin | supply | 0.6 to 0.8 V | ideal source (the storage node's large capacitor), which supplies every block |
| vss | supply | 0 V | ground and p-substrate |
| vout | output | 1.2 V regulated | 200 pF to ground and a 5 uA sink that folds to 0 near 0 V, 5u*tanh(v(vout)/0.05) |
| clk | input | 0 to vin, 2 MHz, duty 35 to 65 % | pulse source with 5 ns edges through 1 kOhm (both edges open a decision) |
| vref | input | 0.6 V | ideal 0.6 V through 100 kOhm, with 2 pF of MIM inside the comparator |
| pd | input | 0 to vin, high for power-down | pulse source with 5 ns edges through 1 kOhm |

In power-down (pd high) the phases are parked high, the stage-1 p-well and top plates are grounded, the
divider is open and the output is clamped to ground. The clock may keep running.

## 5. Absolute maximum ratings

The macro uses only the kit's 1.8 V devices. The design limit is 1.95 V across any gate oxide or
junction in any mode, which also bounds the output at 1.95 V in any mode, including start-up and
power-down. The ratings below state the limit and what the testbenches show against it. Operation beyond
them is not characterised.

| parameter | limit | shown by simulation |
|---|---|---|
| voltage across any gate oxide or channel | 1.95 V | pump switches at most 0.65 V over the corners (row pump_oxide), not printed for the other blocks |
| forward voltage on a drawn well, tub or substrate diode | 0.3 V | at most 137 mV (row pump_junction_forward) |
| forward voltage of a pump switch's source or drain against its well | 0.3 V (design bound of the body bias) | up to 645 mV at fast_hot, not met (row pump_switch_junction) |
| vout, any mode | 1.95 V | at most 1.257 V after a load step and about 0 V in power-down, not printed over a whole start-up |
| vin | 0.8 V operating | not simulated above 0.8 V |
| clk, pd | vss to vin | not simulated outside 0 to vin |
| temperature | 0 to 70 C operating | not simulated outside 0 to 70 C |

Note that the pump's open ratio is 3, so an output that is not regulated (no reference, or a comparator
held off) tends toward 3 vin, 2.4 V at 0.8 V input, which exceeds the 1.95 V limit. No testbench runs
that case. vref must therefore be present whenever pd is low.

## 6. Recommended operating conditions

The macro is specified and simulated over the conditions in the following table.

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| input voltage vin | 0.6 | 0.7 | 0.8 | V |
| ambient temperature | 0 | 25 | 70 | C |
| load current | 0 | 5 | 5 | uA |
| output decoupling | | 200 | | pF |
| clock frequency | | 2 | | MHz |
| clock duty | 35 | 50 | 65 | % |
| reference vref | | 0.6 | | V |
| reference source impedance | | | 100 | kOhm |

The rows are specified at 5 uA. The macro regulated up to 8 uA at slow_cold and 0.6 V (section 8).

The corners of every row are tt (typical transistors, 0.7 V, 25 C), slow_cold (ss, 0.6 V, 0 C, MIM and
resistors low) and fast_hot (ff, 0.8 V, 70 C, MIM and resistors high). Rows may set the input voltage
or temperature themselves, as their conditions say. Mismatch rows run fixed-seed samples of the kit's
mismatch models.

## 7. Electrical characteristics

Each line of the table below is a row of the sign-off configuration `signoff/sunlift.toml`, the
specification's locked rows first and then the project's own block rows. Min and max are taken over
every corner, input point and mismatch sample the row runs. Typ is the tt figure without mismatch at the
lowest input voltage the row runs, or the mean of the tt samples for a row that runs only samples. The
status says whether every figure meets the limit and whether the row stands in `signoff/pending`. The
source says which netlists the figures come from, and the bench is the testbench that printed them.
The table is written by `scripts/datasheet_table.py` from the `spec/values.csv` of a sign-off run.

<!-- electrical table begin: generated by scripts/datasheet_table.py, do not edit -->
The electrical characteristics from the signoff run of signoff/sunlift.toml that .ci/run made in a fresh clone of affafef on 2026-12-27 are given in the following table.

| row | parameter | where | min | typ | max | limit | unit | status | source | bench |
|---|---|---|---|---|---|---|---|---|---|---|
| function_tt | from a discharged output the macro regulates at 5 uA by skipping pump pulses | tt | 1 | 1 | 1 | at least 1 | 1 = regulating | met | schematic | regulation |
| function | the whole macro regulates at 5 uA by skipping pump pulses, at every corner and both ends of the input range | tt, slow_cold, fast_hot; vin 0.6 and 0.8 V | 1 | 1 | 1 | at least 1 | 1 = regulating | met | schematic | regulation |
| vout_mean | mean output at 5 uA, untrimmed | tt, slow_cold, fast_hot; vin 0.6 and 0.8 V | 1.206 | 1.21 | 1.231 | 1.125 to 1.275 | V | met | schematic | regulation |
| vout_mean_mismatch | mean output at 5 uA, untrimmed, every fixed-seed mismatch sample at every corner | tt, slow_cold, fast_hot; 8 mismatch samples a corner | 1.201 | 1.215 | 1.232 | 1.125 to 1.275 | V | met | schematic | regulation |
| ripple | output ripple at 5 uA with 200 pF of decoupling | tt, slow_cold, fast_hot; vin 0.6 and 0.8 V | 21.15 | 22.97 | 57.5 | at most 60 | mV pk-pk | met | schematic | regulation |
| efficiency | power efficiency from a 0.6 V input at 5 uA, counting every block's input current | tt, slow_cold, fast_hot; vin 0.6 V | 26.23 | 52.28 | 52.28 | at least 40 | % | unmet, pending | schematic | regulation |
| efficiency_typical_stretch | stretch: efficiency from 0.6 V at 5 uA, typical | tt; vin 0.6 V | 52.28 | 52.28 | 52.28 | at least 55 | % | unmet, stretch | schematic | regulation |
| iq_enabled | enabled input current at no load | tt; vin 0.6 V | 1125 | 1125 | 1125 | at most 1300 | nA | met | schematic | idle |
| ipd | power-down input current at 0.8 V and 70 C with the clock running | tt, slow_cold, fast_hot; vin 0.8 V; temperature 70 C | 9.957 | 28.89 | 135.2 | at most 150 | nA | met | schematic | powerdown |
| ipd_stretch | stretch: power-down input current at 25 C with the clock running | tt, slow_cold, fast_hot; vin 0.8 V; temperature 25 C | 2.654 | 3.993 | 14.33 | at most 20 | nA | met, stretch | schematic | powerdown |
| wake | enable to the output's 10 us running mean staying within 2 % of its final value, 0.6 V, 5 uA | tt, slow_cold, fast_hot; vin 0.6 V | 21.61 | 26.99 | 45.32 | at most 50 | us | met | schematic | wake |
| startup | from a discharged output the comparator, supplied from that output, comes up and the output settles |  |  |  |  | at least 1 | 1 = started | no figure, pending |  | wake |
| model_wake | the real-number model's wake-up time against the transistors' | tt; vin 0.6 V | 1.251 | 1.251 | 1.251 | at most 15 | % | met | model, fitted to the schematic | model |
| ripple_steady | output ripple at 5 uA over a steady 20 us window, from an output precharged to 1.2 V | tt, slow_cold, fast_hot; vin 0.6 and 0.8 V | 20.35 | 21.01 | 52.68 | at most 60 | mV pk-pk | met | schematic | regulation_load |
| function_duty35 | regulation at 5 uA with a 35 % clk duty | slow_cold | 1 |  | 1 | at least 1 | 1 = regulating | met | schematic | regulation_duty35 |
| function_duty65 | regulation at 5 uA with a 65 % clk duty | slow_cold | 1 |  | 1 | at least 1 | 1 = regulating | met | schematic | regulation_duty65 |
| exit_junction | largest forward voltage of any pump junction from pd falling to 5 us after, whole macro |  |  |  |  | at most 300 | mV | no figure, pending |  | wake |
| exit_top_plate | lowest flying top plate or v1 from pd falling to 5 us after, whole macro |  |  |  |  | at least -0.1 | V | no figure, pending |  | wake |
| restart_charged | enabled with the output still at 1.0 V: the output settles | slow_cold; vin 0.6 V | 1 |  | 1 | at least 1 | 1 = settled | met | schematic | wake_charged |
| restart_pd_pulse | after a 5 us power-down pulse while regulating at 5 uA the output settles again | slow_cold; vin 0.6 V | 1 |  | 1 | at least 1 | 1 = settled | met | schematic | wake_pd_pulse |
| restart_clock_pause | after a 20 us clock pause at 5 uA the output settles again | slow_cold; vin 0.6 V | 1 |  | 1 | at least 1 | 1 = settled | met | schematic | wake_clock_pause |
| load_step_low | lowest output after a 0 to 5 uA load step out of the idle rate | slow_cold, fast_hot; vin 0.6 V | 1.192 |  | 1.194 | at least 1.125 | V | met | schematic | load_step |
| load_step_high | highest output after a 0 to 5 uA load step out of the idle rate | slow_cold, fast_hot; vin 0.6 V | 1.218 |  | 1.239 | at most 1.275 | V | met | schematic | load_step |
| model_wake_time | the model's wake-up, fitted at each corner: the specification's wake-up limit, so a circuit fault shows in the model | tt, slow_cold, fast_hot; vin 0.6 V | 22.54 | 27.33 | 40.62 | at most 50 | us | met | model, fitted to the schematic | model_fit |
| burst_vout_low | lowest output of the model over a 5 uA, 1 ms in 10 ms burst load (model) | tt; vin 0.6 V | 1.193 | 1.193 | 1.193 | at least 1.125 | V | met | model, fitted to the schematic | burst |
| burst_vout_high | highest output of the model over a 5 uA, 1 ms in 10 ms burst load (model) | tt; vin 0.6 V | 1.219 | 1.219 | 1.219 | at most 1.275 | V | met | model, fitted to the schematic | burst |
| div_ratio | divider ratio fb/vout at DC | tt, slow_cold, fast_hot | 0.4983 | 0.4988 | 0.4992 | 0.495 to 0.505 | V/V | met | schematic | div_ratio |
| div_current | divider current from 1.2 V (idle budget) | tt, slow_cold, fast_hot | 44.15 | 50.74 | 59.62 | at most 60 | nA | met | schematic | div_ratio |
| div_powerdown | divider current with pd high | tt, slow_cold, fast_hot | 0.04104 | 0.04104 | 0.07019 | at most 1 | nA | met | schematic | div_ratio |
| clamp_discharge | 200 pF from 1.2 V to below 50 mV after pd rises | tt, slow_cold, fast_hot | 0.6462 | 1.568 | 10.21 | at most 20 | us | met | schematic | clamp_discharge |
| clamp_leakage | clamp off leakage at 1.2 V | tt, slow_cold, fast_hot | 0.002128 | 0.01261 | 0.2538 | at most 1 | nA | met | schematic | clamp_discharge |
| clkgen_toggles | toggles missing or extra against one a clk edge on lo or no result and none on hi | tt, slow_cold, fast_hot | 0 | 0 | 1 | at most 0 | toggles | unmet, pending | schematic | clkgen_timing |
| clkgen_double_toggles | half periods with more than one toggle while the result is swept across the clk edge | tt, slow_cold, fast_hot | 0 | 0 | 1 | at most 0 | half periods | unmet, pending | schematic | clkgen_timing |
| clkgen_phase_skew | mid-swing skew between pa and pb, which switch together with no dead time | tt, slow_cold, fast_hot | 4.047 | 6.242 | 51.18 | at most 10 | ns | unmet, pending | schematic | clkgen_timing |
| clkgen_timeout_delay | clk edge to phase mid-swing when no result came: the toggle at the edge | tt, slow_cold, fast_hot | 11.25 | 24.27 | 173.7 | at most 100 | ns | unmet, pending | schematic | clkgen_timing |
| clkgen_hold_current | clkgen input current with a decision on every edge and the phases held | tt, slow_cold; vin 0.6 V | 541.5 | 661.4 | 661.4 | at most 300 | nA | unmet, pending | schematic | clkgen_timing |
| clkgen_hold_current_hot | clkgen input current with a decision on every edge and the phases held, ff 70 C | fast_hot; vin 0.6 V | 1.044e+04 |  | 1.044e+04 | at most 1500 | nA | unmet, pending | schematic | clkgen_timing |
| clkgen_driver_ion | plate driver PMOS on-current at |Vds| = vin: 30 pF of plate within T/8 of a 500 ns period | slow_cold | 249.8 |  | 249.8 | at least 300 | uA | unmet, pending | schematic | clkgen_drivers |
| clkgen_driver_ion_n | plate driver NMOS on-current at Vds = vin: 30 pF of plate within T/8 of a 500 ns period | slow_cold | 265.9 |  | 265.9 | at least 300 | uA | unmet, pending | schematic | clkgen_drivers |
| clkgen_driver_ioff_n | off plate driver NMOS with vin across it: half the power-down budget of both drivers | fast_hot | 2.401 |  | 2.401 | at most 30 | nA | met | schematic | clkgen_drivers |
| clkgen_driver_ioff_p | off plate driver PMOS with vin across it, phases held: half the clkgen hold budget | fast_hot | 3340 |  | 3340 | at most 750 | nA | unmet, pending | schematic | clkgen_drivers |
| comp_decision_time | decision time, cmp rising to hi or lo rising, 10 mV at fb, vout 1.2 V | tt, slow_cold, fast_hot | 12.9 | 23.81 | 68.64 | at most 150 | ns | met | schematic | comp_timing |
| comp_decision_time_mismatch | decision time over kit mismatch samples | tt, slow_cold, fast_hot; 4 mismatch samples a corner | 12.78 | 23.95 | 71.63 | at most 150 | ns | met | schematic | comp_timing |
| comp_reset_time | cmp falling to the result line falling | tt, slow_cold, fast_hot | 1.95 | 2.784 | 7.572 | at most 15 | ns | met | schematic | comp_timing |
| comp_charge | charge a decision from vout | tt, slow_cold, fast_hot | 62.97 | 66.62 | 77.11 | at most 80 | fC | met | schematic | comp_timing |
| comp_wrong_line | highest level of the result line that must stay low | tt, slow_cold, fast_hot | 0.001652 | 0.002172 | 0.006075 | at most 0.1 | V | met | schematic | comp_timing |
| comp_fresh_results | decisions alternating hi and lo on every edge: a stale or early result on the wrong line | tt, slow_cold, fast_hot | 0 | 0 | 0 | at most 0 | decisions | met | schematic | comp_alternate |
| comp_offset | input offset sigma at fb over eight instances, kit mismatch on | tt, slow_cold, fast_hot; 2 mismatch samples a corner | 2.493 | 3.148 | 3.803 | at most 5 | mV | met | schematic | comp_offset |
| comp_hi_floor | lowest vout at which hi rises as vout ramps from 0 to 1.3 V, four comparators a sample | tt, slow_cold, fast_hot; 4 mismatch samples a corner | 1.004 | 1.024 | 1.059 | at least 0.95 | V | met | schematic | comp_supply |
| comp_hi_floor_top | highest supply floor of hi over three stress comparators a sample, below the band's 1.125 V | tt, slow_cold, fast_hot; 4 mismatch samples a corner | 1.006 | 1.039 | 1.072 | at most 1.1 | V | met | schematic | comp_supply |
| comp_supply_errors | lo with fb at least 15 mV over vref, over the ramp | tt, slow_cold, fast_hot | 0 | 0 | 0 | at most 0 | decisions | met | schematic | comp_supply |
| comp_supply_errors_mismatch | lo with fb 15 mV over vref, over kit mismatch samples | tt, slow_cold, fast_hot; 4 mismatch samples a corner | 0 | 0 | 0 | at most 0 | decisions | met | schematic | comp_supply |
| comp_supply_misses | no hi from a stress comparator at vout 1.10 V or above | tt, slow_cold, fast_hot | 0 | 0 | 0 | at most 0 | decisions | met | schematic | comp_supply |
| comp_both_lines | decisions in which hi and lo both rose, over the ramp | tt, slow_cold, fast_hot | 0 | 0 | 0 | at most 0 | decisions | met | schematic | comp_supply |
| comp_kickback | vref kick left when the next decision starts, 100 kOhm source | tt, slow_cold, fast_hot | 0.4458 | 0.4984 | 0.7389 | at most 1 | mV | met | schematic | comp_kickback |
| pump_current_1v15 | pump output current at vout 1.15 V, phases through 1 kOhm | tt, slow_cold, fast_hot | 10.12 | 20.22 | 31.34 | at least 10 | uA | met | schematic | pump_strength |
| pump_mean_current | mean pump output current over vout 0 to 1.18 V | tt, slow_cold, fast_hot | 11.99 | 22.92 | 35.19 | at least 13 | uA | unmet, pending | schematic | pump_strength |
| pump_step | vout step of one toggle into 200 pF near 1.2 V | tt, slow_cold, fast_hot | 13.24 | 26.02 | 44.02 | at most 40 | mV | unmet, pending | schematic | pump_strength |
| pump_charge_ratio | input charge over output charge a toggle at 1.2 V: 3 ideal, 8 % loss allowed | tt, slow_cold, fast_hot | 3.224 | 3.224 | 3.477 | 3 to 3.26 | C/C | unmet, pending | schematic | pump_strength |
| pump_junction_forward | largest forward voltage on a drawn well, tub or substrate diode, start-up through running and holding | tt, slow_cold, fast_hot | 71.79 | 125.3 | 137.9 | at most 300 | mV | met | schematic | pump_strength |
| pump_switch_junction | largest forward voltage of a switch source or drain against its well, start-up through running and holding | tt, slow_cold, fast_hot | 439 | 557.1 | 645.4 | at most 300 | mV | unmet, pending | schematic | pump_strength |
| pump_oxide | largest voltage across a switch's oxide or channel | tt, slow_cold, fast_hot | 0.507 | 0.5571 | 0.6454 | at most 1.95 | V | met | schematic | pump_strength |
| pump_hold_current | current the pump takes back from vout while the phases are held, vout at 1.2 V | tt, slow_cold, fast_hot; vin 0.6 V | 0.3213 | 34.34 | 3906 | at most 300 | nA | unmet, pending | schematic | pump_hold |
<!-- electrical table end -->

The wake-up time, from pd falling to the moment after which the output's 10 us running mean stays
within 2 % of its final value, is 27.0 us at tt, 45.3 us at slow_cold and 21.6 us at fast_hot, all at
0.6 V input and 5 uA, against the specification's 50 us. At 0.8 V input the wake run at fast_hot
started (15.8 us), but the row `startup` has no figure in the run above because the tt and slow_cold
0.8 V wake runs did not finish within the sign-off's 20 minutes (section 10.3).

The ripple rows are met on the pump schematic, both in the window of the bench `regulation`, which
starts from a discharged output and measures 20 us after the output first reaches 1.15 V, and over a
steady window (row ripple_steady, section 8). The largest figure is 57.5 mV at fast_hot and 0.8 V; with
the drawn pump in place of its schematic the ripple there fails the 60 mV limit (`signoff/pending`
pump_layout_in_macro). At that corner each toggle lifts the output by about 44 mV (row pump_step) and
the loop settles into one toggle every sixth clock edge. The ripple rows run without mismatch. Over the
eight mismatch samples of the row vout_mean_mismatch at fast_hot, which run at 0.8 V, the ripple in the
same window reads 57.5 to 65.1 mV. Every figure here comes from runs at an ngspice chgtol of 1e-15 C. At
the default tolerance the simulator lost some decisions at fast_hot (`doc/failures.md`, section 4).

## 8. Typical performance

The curves below come from `make datasheet` (section 12), which records every run in
`doc/datasheet_runs.md`. The efficiency, load and ripple curves use the bench `regulation_load`, which
starts from an output precharged to 1.2 V, applies the load from the start, and measures over the last
20 us of a 45 us record. The locked efficiency and ripple rows use the bench `regulation`, which starts
from a discharged output, so the two agree only to within the differences of the window. A load counts
as regulated when the mean output is within 1.2 V plus or minus 75 mV, the pump both ran and skipped
pulses in the window, and the output's 10 us running mean had settled. At slow_cold and 9 uA the pump
runs on every edge and the output settles at 1.170 V, so that load is not regulated.

![Efficiency against load current at typical, 0.6, 0.7 and 0.8 V](datasheet_efficiency.png)

![Mean output against load current at slow_cold and 0.6 V](datasheet_load_limit.png)

![Output from enable at typical and 0.6 V with 5 uA](datasheet_wake.png)

![Output ripple over ten clock periods at typical 0.6 V and fast_hot 0.8 V](datasheet_ripple.png)

![Power-down input current against temperature at 0.8 V](datasheet_powerdown.png)

The figures behind these curves follow.

<!-- performance figures begin: generated by scripts/datasheet_plots.py, do not edit -->
These figures come from `make datasheet` at commit 9375b18 (schematic, no mismatch).
The efficiency at typical and 25 C is given in the following table, in percent.

| load (uA) | vin 0.6 V | vin 0.7 V | vin 0.8 V |
|---|---|---|---|
| 1 | 37.0 | 32.0 | 28.9 |
| 2 | 45.1 | 40.8 | 35.7 |
| 3.5 | 50.1 | 45.0 | 39.8 |
| 5 | 52.2 | 47.0 | 41.7 |
| 7 | 53.7 | 48.4 | 42.8 |

The loads run at slow_cold and 0.6 V are given in the following table. The output regulates up to 8 uA and not at 9 uA.

| load (uA) | mean output (V) | ripple (mV pk-pk) | efficiency (%) | regulates |
|---|---|---|---|---|
| 1 | 1.2103 | 14.2 | 39.7 | yes |
| 2 | 1.2107 | 19.8 | 43.0 | yes |
| 3.5 | 1.2076 | 18.4 | 46.5 | yes |
| 5 | 1.2051 | 20.3 | 48.7 | yes |
| 6 | 1.2028 | 17.9 | 49.5 | yes |
| 7 | 1.2028 | 21.8 | 49.6 | yes |
| 8 | 1.2028 | 13.8 | 50.0 | yes |
| 9 | 1.1701 | 10.6 | 49.9 | no |
| 10 | 1.0880 | 37.2 | 48.1 | no |

The wake-up time at typical and 0.6 V with 5 uA is 27.0 us. The ripple over the 20 us window at 5 uA is 21.0 mV at tt, 0.6 V and 52.7 mV at fast_hot, 0.8 V.

The power-down input current at 0.8 V with the clock running is given in the following table, in nA.

| temperature (C) | tt | slow_cold | fast_hot |
|---|---|---|---|
| 0 | 2.37 | 2.25 | 4.39 |
| 25 | 3.99 | 2.65 | 14.3 |
| 50 | 10.9 | 4.72 | 52.6 |
| 70 | 28.9 | 9.96 | 135 |
<!-- performance figures end -->

### 8.1 Burst load

The sensor node's burst load was run on the real-number model (section 10.4), fitted at tt and
0.6 V: 5 uA for 1 ms in every 10 ms, no load between, for 60 ms from an output at 1.2 V (`make burst`).
Over the last five periods the model's output stays between 1.193 and 1.219 V, its mean input current
is 3.23 uA and its energy efficiency over whole periods is 31.2 %. All four figures come from the model.
Over the burst's first 50 us, run on the transistors and on the model in the same `make burst` run, the
transistors took 3455 s and the model 1.0 s per simulated ms (most of the model's time there is the
simulator's start-up); over the whole 60 ms the model took 0.61 s per simulated ms.

![Burst load on the model at typical and 0.6 V](burst_model.png)

## 9. Pump layout

The pump core is drawn in Magic Tcl (`layout/sunlift_pump.tcl`, `make layout`) with its two phases
symmetric, in 372 x 139 um. It is signed off on its own by `signoff/sunlift_pump.toml`, with zero DRC
errors, an LVS match and an extracted output current at 1.15 V of 20.65, 10.08 and 32.11 uA at tt,
slow_cold and fast_hot against the specification's 10 uA. These figures are from the sign-off run
recorded in the README. The layout is shown below.

![Pump core layout](sunlift_pump_layout.png)

## 10. Application information

### 10.1 Decoupling

The output needs 200 pF to ground, outside the macro. The ripple and the pump's step per toggle were
simulated with 200 pF only. A toggle at fast_hot and 0.8 V moves the output by 44 mV (row pump_step), so
a smaller capacitor gives a larger ripple and was not characterised. With 200 pF the largest ripple is
57.5 mV, at fast_hot and 0.8 V, on the pump schematic; with the drawn pump in its place the ripple there
fails the 60 mV limit (section 7).

### 10.2 Clock and reference

The clock must be 2 MHz, swinging from 0 to vin, with a duty between 35 and 65 %. Both edges open a
decision, so the shortest half period sets the time for a decision and a toggle. The duty limits are
shown at slow_cold, where decisions are slowest (rows function_duty35 and function_duty65). The
testbenches drive the clock with 5 ns edges through 1 kOhm, and charge drawn from the clock source is
counted in the efficiency.

The reference sets the output at twice vref through the divider (ratio 0.4983 to 0.4992 over the
corners). The testbenches drive it through 100 kOhm. The 2 pF capacitor inside the comparator holds the
kickback left at the next decision below 0.74 mV.

### 10.3 Power-down and its exit

On pd rising, the clock generator parks both phases high, the stage-1 p-well and top plates are
grounded, the divider opens and the clamp discharges the output (200 pF from 1.2 V to below 50 mV in at
most 10.2 us). The input current then stays below 150 nA at 0.8 V and 70 C with the clock running.

The exit is not yet the planned sequence. Today, when pd falls, the clock generator releases both
phases together. Both bottom plates are driven low at once, and every top plate is driven below ground
before the first toggle (design review, finding D2). The planned exit, with
the phases parked, the plates grounded, a slow ramp of the bottom plates and only then the first lift,
was built twice and not adopted (`doc/failures.md`, sections 2.1 and 2.2). The second build kept every
top plate within 45 mV of ground and started at every corner, but raised the ripple at slow_cold and
0.6 V to 64.3 mV. With the
present exit the macro wakes at every corner at 0.6 V and at fast_hot at 0.8 V, but the wake runs at
tt and slow_cold and 0.8 V did not finish in 20 minutes of simulation (the one at tt did before the
benches' chgtol of 1e-15), so start-up there is not shown.
A power-down pulse of 5 us while regulating is followed by a restart at slow_cold and 0.6 V.

### 10.4 The real-number model

`model/sunlift.sv` is a real-number SystemVerilog model of the macro for system simulation. On each
clk edge it opens a decision (hi when vout/2 plus the comparator's offset is above vref and vout is
above the hi floor, after the decision time), applies the idle rate, toggles on lo or on a time-out,
and moves each toggle's charge into the output and from the input as fitted functions of vin and vout.
Between events it integrates the load, the leakage and each block's static current on 200 pF. It reads
every parameter from a file given with `+params=FILE`, runs in Icarus (`iverilog -g2012`) and lints
clean under Verilator (`make model-lint`).

`model/fit.py` simulates the blocks at a corner (pump charge per toggle against vout, comparator
timing and offset, clock generator delays and currents, divider and clamp), fits the parameters and
compares the model's wake-up with the transistors'. At tt and 0.6 V the model wakes in 27.33 us
against 26.99 us on the transistors (1.3 %, row model_wake). It wakes 10.4 % early at slow_cold (40.62
against 45.32 us) and 4.3 % late at fast_hot (22.54 against 21.61 us). Its enabled no-load input current
in the burst is 1414 nA against 1125 nA on the transistors over two toggle cycles of the bench `idle`.

## 11. Unmet and unbuilt items

Every row that misses its limit is marked unmet in section 7. The rows that stand in `signoff/pending`
with their reason are listed again in the following table with their worst figure.

| item | worst figure | limit |
|---|---|---|
| efficiency at 0.6 V and 5 uA | 26.2 % at fast_hot (52.3 % tt, 48.8 % slow_cold) | at least 40 % |
| efficiency at typical, stretch | 52.3 % | at least 55 % |
| start-up at every corner and both input ends | tt and slow_cold at 0.8 V did not finish | settles |
| clock generator toggle errors and double toggles | 1 and 1 at slow_cold, both at the power-down exit | 0 |
| pa to pb skew | 51.2 ns at slow_cold | at most 10 ns |
| time-out toggle delay | 173.7 ns at slow_cold | at most 100 ns |
| clock generator current while holding | 661 nA at tt, 10.4 uA at fast_hot | 300 nA, 1.5 uA hot |
| plate driver on-current at slow_cold, 0.6 V | 249.8 uA (PMOS), 265.9 uA (NMOS) | at least 300 uA |
| plate driver PMOS off-current at fast_hot, 0.8 V | 3340 nA | at most 750 nA |
| pump mean current over 0 to 1.18 V | 12.0 uA at slow_cold | at least 13 uA |
| pump step per toggle | 44.0 mV at fast_hot | at most 40 mV |
| pump input over output charge | 3.48 at slow_cold | 3 to 3.26 |
| switch junction forward voltage | 645 mV at fast_hot | at most 300 mV |
| pump current back from vout while holding | 3906 nA at fast_hot | at most 300 nA |
| ripple with the drawn pump in the macro | fails at fast_hot, 0.8 V | at most 60 mV pk-pk |
| largest pump junction and lowest top plate at the power-down exit | 742 mV and -0.742 V at fast_hot 0.8 V | at most 300 mV, at least -0.1 V |

Besides these rows, the following parts are not built or not adopted: forward body bias on the NMOS
switches, the planned power-down exit sequence, the drawn pump in the whole-macro simulations, and
whole-macro runs within the planned 1.5 minutes.

## 12. Regenerating this datasheet

`make datasheet` runs the sweeps of section 8 through `signoff sim` on `bench/datasheet.toml`, three
runs at a time, records each run in `doc/datasheet_runs.md` with its commit, command, output, exit
status and wall time, draws the plots into `doc/`, and rewrites the two generated blocks of this file.
The electrical table reads `VALUES` (default `build/signoff/sunlift/spec/values.csv`, left by
`signoff run signoff/sunlift.toml`), and `RUN` names that run in the table's first sentence.
