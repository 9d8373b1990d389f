# Sunlift

Sunlift is a switched-capacitor step-up macro for SKY130 (sky130A). It lifts the 0.6 to 0.8 V storage
node of a small energy harvester to a regulated 1.2 V rail for an IoT sensor node at 5 uA, and has a
power-down pin. A two-stage cross-coupled charge pump (3x ideal) is driven from the input by a
self-timed clock generator; a StrongARM comparator supplied from the output compares half the output
with a 0.6 V reference on each clock edge and skips pump pulses while the output is high. The pump's
PMOS switches use forward body bias: each n-well is kicked toward its gate while the switch conducts
and returned to its source when it is off.

This is a first whole circuit at transistor level (schematic, estimated wire loads). Corners,
mismatch, the drawn pump core and the model come next; what is not met or not built is listed in
`signoff/pending`.

## 1. Block diagram

The blocks and their ports are shown below. Each leaf is an xschem schematic in `xschem/`; the top
`sunlift` is hand-written SPICE in `spice/sunlift.spice`.

```
 clk, pd --> sunlift_clkgen (vin) -- pa, pb --------> sunlift_pump (2 stages, MIM, FBB) --+--> vout
              ^ hi, lo     | cmp, cmpb                ^ pd                                |
              |            v                                                              |
           sunlift_comp (StrongARM from vout; shifters vin <-> vout) <-- fb -- sunlift_div <--+
              ^ vref (2 pF MIM inside)                              sunlift_clamp <-- pd -+
```

The macro ports are listed in the following table.

| port | direction | level | function |
|---|---|---|---|
| vin | supply | 0.6 to 0.8 V | storage node, supplies every block |
| vss | supply | 0 V | ground and substrate |
| vout | output | 1.2 V | regulated rail, 200 pF decoupling outside the macro |
| clk | input | 0 to vin, 2 MHz, duty 35 to 65 % | both edges open a decision |
| vref | input | 0.6 V | reference, through its source impedance |
| pd | input | 0 to vin | 1 = power-down: phases parked high, divider open, output clamped |

Each clock edge opens one decision. clkgen raises `cmp`, the comparator answers on `hi` (fb above
vref: hold) or `lo` (run), and clkgen toggles the phase pair on `lo` and holds it on `hi`. An edge
that finds the decision still open toggles the phases there and ignores the late result; the next
decision opens only after both result lines have been seen low. `pa` and `pb` are exact complements
with simultaneous edges, because dead time makes the cross-coupled PMOS conduct backwards. The edge
window and the decision time together must stay below the shortest half period that the clock duty
allows (175 ns).

## 2. Results

The table gives every locked row of the specification, its limit, the figure at typical, and its
state. All figures come from the schematic, in the `signoff run signoff/sunlift.toml` of this
commit (report in `build/signoff/sunlift/report.json`); rows not met stand in `signoff/pending` with
their figure and reason.

| row | limit | figure at typical | worst over the corners | state |
|---|---|---|---|---|
| function_tt | regulates | 1 (tt 0.7 V) | | met |
| function | regulates at every corner | 1 | 1 at tt, slow_cold, fast_hot | met |
| vout_mean | 1.125 to 1.275 V | 1.208 V (0.6 V), 1.218 V (0.8 V) | 1.225 V, fast_hot 0.8 V | met |
| vout_mean_mismatch | 1.125 to 1.275 V, 8 samples a corner | 1.211 to 1.221 V | 1.324 V, slow_cold sample 3 | pending |
| ripple | at most 60 mV pk-pk | 38.5 mV (0.6 V), 39.2 mV (0.8 V) | 69.7 mV, fast_hot 0.6 V | pending |
| efficiency | at least 40 % at 0.6 V | 52.3 % | 26.2 %, fast_hot | pending |
| efficiency_typical_stretch | at least 55 % (stretch) | 52.3 % | | missed, gates nothing |
| iq_enabled | at most 1300 nA, tt 0.6 V | 1426 nA | | pending |
| ipd | at most 150 nA, 0.8 V 70 C | 29.0 nA | 135.5 nA, fast_hot | met |
| ipd_stretch | at most 20 nA, 0.8 V 25 C (stretch) | 4.2 nA | 14.6 nA, fast_hot | met |
| wake | at most 50 us, 0.6 V | 27.5 us | 45.4 us, slow_cold | met |
| startup | starts at 0.6 and 0.8 V | 1 | one run (slow_cold 0.8 V) did not finish | pending |
| model_wake | at most 15 % | not built | | pending |

Every figure is from the schematic (transistor netlists from xschem, estimated wire loads), made by
`signoff run signoff/sunlift.toml` on 2026-12-25 (28 min on 8 cores). The run also holds two rows of
the clock duty limits (regulation at 35 % and 65 % duty at slow_cold, both met) and 31 block rows
at typical, of which clkgen_hold_current (877 nA against 300 nA) is missed. Efficiency figures rest
on the pump's p-well junctions netlisted from the kit card less its series resistance, which ngspice
cannot solve (section 4). The last line of that run is SIGNOFF FAIL until the pending rows close.

Block rows at typical (project rows in `signoff/sunlift.toml`) are printed by the same run.

## 3. Commands

    make sim     # regulation at typical 0.6 V, its figures, and docs/startup_tt.png
    make test    # netlists, unit tests, the whole signoff run, then signoff/pending

`.ci/run` installs what these use and runs `make test`; in a clean clone it took 1538 s (25.6 min) on 8 cores, ending in SIGNOFF OPEN.

## 4. Tools

Sunlift needs ngspice (45), xschem, Python 3 with NumPy, Matplotlib and pytest, GNU make, the sky130A
kit under `$PDK_ROOT`, and `signoff`, the sign-off command installed on the machine. The last line of
`signoff run` is the verdict: only SIGNOFF PASS is signed off. The xschem leaf schematics of the
pump, clock generator and comparator are typed out by `xschem/gen_pump.py`, `xschem/gen_clkgen.py`
and `xschem/gen_comp.py`; edit those scripts, not the generated `.sch` files.

The pump's p-well-to-tub junctions have their anode off ground. There the kit's pw2dn card, with its
1e-12 Ohm series resistance, makes ngspice-45 create and lose charge, so `make netlist` appends to
the pump netlist the kit's own card without that resistance, read from `$PDK_ROOT` at build time.

## 5. Run times

Each whole-macro ngspice run of the signoff run above took, with eight runs in parallel:
power-down 10 to 13 s, wake 160 to 290 s, idle 250 s, regulation 150 to 380 s (76 us simulated).
The plan allowed 1.5 min a run; the slow_cold 0.8 V wake run did not finish in 8 minutes. Block
benches take 4 to 65 s.

## 6. Documents

- `docs/failures.md`: design failures met, with cause and fix.
- `docs/review.md`: each plan-review finding with the run that shows it and its result at typical.
- `doc/design_review.rst`: the review table (failing case, severity, fix, covering run).
- `docs/startup_tt.png`: start-up at typical, 0.6 V, 5 uA (schematic, from `make sim`).
