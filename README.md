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

RESULTS_TABLE

Block rows at typical (project rows in `signoff/sunlift.toml`) are printed by the same run.

## 3. Commands

    make sim     # regulation at typical 0.6 V, its figures, and docs/startup_tt.png
    make test    # netlists, unit tests, the whole signoff run, then signoff/pending

`.ci/run` installs what these use and runs `make test`. Longer sweeps are not part of CI.

## 4. Tools

Sunlift needs ngspice (45), xschem, Python 3 with NumPy, Matplotlib and pytest, GNU make, the sky130A
kit under `$PDK_ROOT`, and `signoff`, the sign-off command installed on the machine. The last line of
`signoff run` is the verdict: only SIGNOFF PASS is signed off. The xschem leaf schematics of the
pump, clock generator and comparator are typed out by `xschem/gen_pump.py`, `xschem/gen_clkgen.py`
and `xschem/gen_comp.py`; edit those scripts, not the generated `.sch` files.

## 5. Run times

RUNTIME_TABLE

## 6. Documents

- `docs/failures.md`: design failures met, with cause and fix.
- `docs/review.md`: each plan-review finding with the run that shows it and its result at typical.
- `doc/design_review.rst`: the review table (failing case, severity, fix, covering run).
- `docs/startup_tt.png`: start-up at typical, 0.6 V, 5 uA (schematic, from `make sim`).
