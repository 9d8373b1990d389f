# Sunlift design failures

Each entry is a failure met in simulation while the first whole circuit was built, with its cause and
its fix. All runs are schematic-level ngspice runs on the sky130A models.

## 1. Pump

| failure | cause | fix |
|---|---|---|
| Singular matrix and collapsed time steps with a floating or weakly driven NMOS p-well | The kit's pw2dn, ps2dn and pd2nw diode models carry a series resistance near 1e-11 Ohm, so a p-well held only by its junctions has no usable DC path | NMOS p-wells are tied to their stage input; forward body bias is applied to the PMOS n-wells only (kick capacitor and return PMOS) |
| About -300 uA spikes from vout at every phase edge and the net pump current returned to vin | With non-overlap dead time (both plates low) both PMOS of a cross-coupled stage conduct backwards | The phases are exact complements with simultaneous edges, with no dead time |
| Low plate sat 0.14 V above ground; 4.6 uA at 1.15 V (tt, 0.6 V) | nfet_01v8_lvt at L = 0.15 um and Vgs = vin is weak (0.18 uA/um at ss 0 C 0.6 V) | Wider NMOS; the reverse short-channel effect makes L = 0.35 um give about 4x the current of L = 0.15 um at ss 0 C 0.6 V |
| Input charge below 3x the output charge (efficiency 72 to 76 % at tt 0.6 V against the 66.7 % ideal), a negative idle input current, mode changes with small numerical changes, and runs that crawled with the drawn p-well area | The kit's pw2dn card carries a 1e-12 Ohm series resistance; with the anode off ground (p-well on vin and v1) ngspice-45 resolves the current through that internal node only to tens of uA, so charge is created and lost | The pump netlist uses the kit's own pw2dn card less its series-resistance line, copied from the kit at build time by the Makefile; the pump bench checks qin/qout against 3 |
| 8.4 uA at 1.15 V at slow_cold with 12 pF | The NMOS restore ends in subthreshold: the low plate stops 60 to 70 mV short of its rail | Flying capacitors 14.6 pF; NMOS 480 um (640 um loads the plates more and gave less) |
| ss 0 C pump bench ran away (nodes to 5 V, femtosecond steps) | Trapezoidal integration ringing on the plate nodes | `.option method=gear` in the pump bench |
| The pump bench under-read the ramp current by 7.9 uA | The 200 pF ramp current passed through the measuring source | An ammeter in series with the pump's vout pin |
| Power-down input current 22 to 67 uA at ff 70 C, 0.8 V | With the output clamped to ground, the lvt switches at Vgs = 0 (56 nA/um at L 0.35, ff 70 C) and the forward-biased stage-2 source junctions conduct from vin | In power-down stage 1's p-well and plates are grounded, so its NMOS sit at Vgs = Vbs = -vin and block vin (1.8 uA left) |
| 200 nA left in power-down | The tub max selector at lvt L 0.35 leaked from the tub into v1 and through stage 1 to ground | Selector devices at L 1 (0.4 nA/um) |



### 1.1 Pump variants with forward body bias on every switch (not adopted)

Three variants of the pump were built with a p-well a switch, gate plates for the held PMOS and power-down
grounds on every top plate (pump_strength, pump_hold, pump_powerdown and pump_skew benches at tt, slow_cold and
fast_hot, schematic). None is in the macro: the first could not tolerate the clock generator's phase skew, the
last tolerates it but is too weak at slow_cold. Their failures are kept here because they bound the next attempt.

| failure | cause | fix |
|---|---|---|
| A gate-plate pump stopped within 1 us at tt (time step too small) | The PMOS gate plates were restored only by a pair cross-coupled from the gate plates themselves | Gate plates restored by a device gated from the twin plate, plus a small pair from the gate plates |
| Start-up from vout = 0: stage-2 plates, p-wells and v1 at -0.45 V | Power-down grounds with their body on the substrate sat on nodes that swing below ground while vout is below vin | Stage-2 grounds in their own p-wells in the stage-2 tub, each well held at the lower of its plate and ground |
| Output current flat at about 9 uA at slow_cold | The stage-1 PMOS gate plate was restored to vin, so the PMOS conducted only while its plate was more than vin plus a threshold | Stage-1 PMOS gate plates clamped high to v1 by a cross-coupled pair |
| A stage-2 gate plate stuck low, 7 uA mean | A gate-plate clamp referred to the stage tub followed v1's ripple and latched | Clamp to the stage output, stage 1 only |
| Stage 1 collapsed below ground in start-up | Its NMOS were gated by the twin flying plate while v1 was pulled below ground | NMOS gates on their own gate plates, restored to the stage input |
| Stage-2 restore 0.2 V short once stage 1 was strong | The twin flying plate rises only to vout, little above v1 | Stage-2 NMOS gated from the stage-2 gate plate |
| Charge ratio 5.97 at fast_hot | The stage-1 PMOS, held at Vgs = 0, leaked 133 nA/um at L 0.35 | L 1 |
| The power-down exit run stopped at fast_hot (time step too small) | A 288 fF p-well kick on the larger gate-plate swing floated the stage-2 p-well 0.27 V above its plate | 72 fF kick |
| v1 0.65 V above the stage-2 tub in the first lift after power-down at slow_cold | The tub selector was too slow | Selector 40/0.5 |
| Stage-1 plate 0.54 V above its PMOS n-well at slow_cold | A floating n-well is held only to within a threshold | Stage-1 PMOS in the stage-1 tub, max(vin, v1) |
| Charge ratio 3.40 at fast_hot against 3.26 (open) | Gate-plate loads, and probably the restoring NMOS still conducting as its plate starts to rise | Best of four sizings; a smaller gate plate or NMOS costs the step limit |
| Plates up to 0.46 V above their n-well after a lift, p-wells 0.43 V above their plate in start-up (open) | The plate overshoots the stage output by the stage excess; the bound devices act only beyond a threshold | Three attempts recorded in signoff/pending; the n-well kick is kept |
| Output current at 1.15 V fell from 13.6 to 0.55 uA at slow_cold with 10 ns of skew between pa and pb (25.9 to 7.2 uA at tt); in the macro at slow_cold the output stalled at 0.52 to 1.0 V toggling on every edge | Gate plates on the phases keep both NMOS of a stage on while both phases are high, so the lifted plates are dumped to the stage input, and both PMOS on while both are low, so the output flows back into the plates | Stage-1 switches and the stage-2 PMOS gated by the twin flying plate, which falls as soon as its plate dumps charge: 8.3 uA with 25 ns of skew |
| The skew-tolerant variant gave 9.0 uA at 1.15 V and 8.4 uA mean at slow_cold (limits 10 and 13) and did not regulate in the macro at slow_cold (mean 1.19 V, ripple 143 mV) | Without gate plates the stage-1 switches see only the plate swing; wider switches stalled from start-up under skew | Not mended: the macro keeps the first-cut pump, which gives 10.1 uA and tolerates 40 ns of skew (9.2 uA) |

## 2. Clock generator

| failure | cause | fix |
|---|---|---|
| Edge windows 130 to 180 ns long at ss 0 C against 31 to 38 ns at tt | Long-L (1 um) delay stages slow down 4.5x from tt to ss 0 C, far more than the logic they time | The window chain is built from logic-size stages, so the windows track the gates they protect |
| Transitions of 25 ns on internal nodes at tt 0.6 V | Minimum lvt NMOS (0.42/0.15 um) gives only 0.47 uA at tt 0.6 V | Logic NMOS at 0.84/0.35 um (2.0 uA at tt, 0.76 uA at ss 0 C) |
| Gated logic supply sagged to 0.38 V at ss 0 C | The pd-gated lvt header at W 8 L 1 um is 120 kOhm at ss 0 C | Header W 16 L 0.5 um (20 kOhm) |
| Plate edges 60 ns or slower with the driver sized for 1.5 kOhm | At Vgs = 0.6 V the plate drivers stay saturated through most of the swing, so R*C sizing does not hold | Drivers sized by saturation current (about 150 to 200 uA at ss 0 C 0.6 V) |
| The decision after a timed-out edge did not open, so the following edge neither decided nor toggled | Window K began while ARM, cleared through RUN, was still high: the OPEN latch was reset as it was set, and K was a runt too short to clear RUN | K is gated by ARM low (NAND3) and window E was lengthened to 18 stages |
| The timeout toggle was missed (P a runt at 0.28 V) | A two-stage P window is shorter than the AOI22 and inverter behind it | P spans six stages |
| 1.8 uA in power-down after the pump was isolated | The plate pre-driver PMOS (lvt, L 0.35, 12 um) is off in power-down and leaks 56 nA/um at ff 70 C | Pre-driver PMOS at L 1 (48 um), second pre-driver resized for the larger gate |
| Plates parked low would leak 4.5 uA through the driver PMOS at ff 70 C | lvt PMOS at L 0.35 leaks 56 nA/um; lvt NMOS at L 0.35 leaks 16 pA/um | Phases are parked high in power-down, so the NMOS drivers are the ones that are off |
| The idle-rate counter did not clear when its clock was high | A NOR-forced master output let the open slave copy a one | The clear forces the master output high (NAND) and the slave output low (NOR) |
| Decisions missed after the idle counters were added | Their clear inputs loaded RUN and slowed it past window K | The clear is buffered from RUN |
| No decision after a timed-out edge when window K was short | The OPEN latch, loaded by three gates, was left half set by a 4 ns K pulse | RUN is cleared only once a decision is owed and ARM is low, ARM opens only with RUN low, and window E spans 14 stages |
| Start-up stalled near 0.87 V at slow_cold | RUN was cleared within window P after a timeout, so the phase flip-flop saw a pulse of a few gate delays | RUN is cleared only after OPEN is set in window K |
| Ripple 73.0 mV at slow_cold, 0.6 V and 5 uA over a steady 20 us window (bench regulation_load, from a precharged output), against 60 mV, where the regulation row's window read 50.9 mV | At ss 0 C a time-out toggle lands up to 173 ns after its edge and the next decision opens only after it, so a 70 ns decision answers just after the following edge, which times out and toggles again. 35 of the 51 toggles in the window followed a hi result, and the output climbed for up to 2 us past its threshold | RUN is ended by the phase flip-flop and ARM no longer waits for it, so the decision after a toggle opens as soon as after a hold (section 2.5) |


### 2.1 Clock generator rewrite (not adopted)

A rewrite for a smaller held current, a pd/pdg power-down sequence with a slow exit ramp and drivers with
reverse-biased wells off was built in two rounds (clkgen_timing and clkgen_powerdown at three corners, whole-macro
regulation at tt, slow_cold and fast_hot, schematic). It regulated at tt 0.6 V (54.8 %) but not at slow_cold
0.6 V (the output sagged to 0.5 V, pa-pb skew 22 ns against a pump that then tolerated none) nor at fast_hot
0.8 V (no decision opened at 0.8 V), held 1.7 uA at tt and 5 uA at fast_hot, and kept 449 transistors. The macro
keeps the first-cut clock generator.

| failure | cause | fix |
|---|---|---|
| Phase flip-flop never toggled | The slave was written through a transmission gate from the master's own node, and the slave keeper flipped the master | Slave written from dedicated inverters; keepers at L 2 |
| Hold counter never counted | It counted hi pulses a few ns wide with L 1 gates | A latch set by hi while the decision is open, cleared each edge |
| Exit counter too slow at slow_cold (1.5 us a gate) | Ungated L 2 PMOS logic at ss 0 C 0.6 V | Counter moved into the gated logic |
| Exit ramp time constant 1.8 us at slow_cold | A 4 um ramp switch limited the current | 20 um switch with a 3.5 um res_xhigh_po |
| Simulation crawled after the exit | pdg from an L 2 gate took 200 ns to fall and left the drivers at mid-level | pdg buffered |
| A decision lost after a time-out on a falling edge (the D4 kind) | RUN cleared while the timed-out decision was still closing | RUN clears only with OPEN low; an owed decision found at an edge counts as RUN |
| pa-pb skew 50 ns at slow_cold | The pre-driver header (20/1 PMOS, about 4 uA at ss) drooped, so falling edges were late | Header 40/0.35: 22 ns, still over 10 ns (open) |
| No decision opened at 0.8 V at tt and fast_hot | The 7-tap edge window was too short for its gate to swing at 0.8 V | Open |
| The whole-macro wake run aborted at 45.6 us at tt (time step too small at a power-down sequencer node) | A minimum-size sequencer node with no defined level after the exit | Sequencer rebuilt in the second round; not re-run under signoff |

### 2.2 Power-down exit sequence in the first-cut clock generator (not adopted)

The sequence of the plan was then added to the first-cut clock generator and pump (`pd_exit` at
every corner and both ends of vin, `clkgen_timing`, whole-macro regulation, power-down and wake runs;
schematic). `pdg` keeps the four top-plate grounds on while both plates ramp low through their own
NMOS, and the phases are taken up only after the grounds open. It mends the exit of review D2 (every
top plate within 45 mV of ground, all six wake runs start, slow_cold 0.8 V in 21.3 us), but the
macro's ripple at slow_cold 0.6 V rose from 51.0 to 64.3 mV against 60 mV, and the power-down current
at fast_hot 0.8 V 70 C to 149.1 nA, so the macro keeps the first-cut clock generator and pump until the
ripple is mended.

| failure | cause | fix |
|---|---|---|
| A replica NMOS discharging a MIM ended the exit at 1.4 times the plate ramp at slow_cold but at 0.7 times at fast_hot 0.8 V, where the grounds opened with the plates still 160 to 200 mV high; at slow_cold the exit took 1.8 us and the wake 55.5 us | The 0.42 um replica carries 1.36 times less current per um than the ramp NMOS's 6 um fingers at ss 0 C 0.6 V and about the same at ff 70 C (narrow-width effect near threshold), and the ramp's tail differs by corner | The exit is counted on clk edges: five latches cleared by pd end it on the fourth or fifth edge (0.75 to 1.25 us), after the slowest ramp |
| The first edge counter, toggle flip-flops clocked by window P, counted only rising clk edges at fast_hot 0.8 V (an exit of 2 us) | Window P on a falling clk edge is a runt of about 1 ns there: its six-stage chain is as fast as the 5 ns clk edge | Latches clocked by clk itself, through their own buffer, which stops once the count is full |
| The low plate rose 0.13 V and fell back as the other plate lifted at the end of the exit (slow_cold 0.6 V) | Its driver NMOS, behind the L 1 pre-driver PMOS, came on about 100 ns after the other plate's driver PMOS, so the plate floated and followed its top plate up | The NMOS halves follow the end of the count with the grounds still on, and READY, which lets the PMOS halves lift a plate, is latched only once a driver NMOS gate is high |
| Ripple 68 to 80 mV at slow_cold 0.6 V (51 mV before), efficiency down to 42 %, power-down current 174 nA at fast_hot 0.8 V 70 C, or one toggle error at slow_cold, in three ways of splitting each plate driver at its input (a NOR3 or NOR2 for the NMOS half and an AOI for the PMOS half, on vin or on the gated supply) | The two halves' chains differed in delay, so the driver PMOS turned off late (crowbar) or the plate edges moved against the decisions; the AOI's PMOS on pd, off in power-down, leaked 19 nA a driver from vin | One x2 drives both pre-drivers, a NOR with pdgi for the NMOS gate and a NAND with DRIVE for the PMOS gate, so the halves switch together while running |
| Ripple 87 mV at slow_cold 0.6 V with the split pre-drivers | Decisions were held back until READY by a third input on the gate that opens them after each edge, which slowed every decision at ss 0 C, so more of them timed out as runs | The hold-back moved to the idle-rate enable, off the edge-to-decision path: 64.3 mV, still over 60 mV (open, `signoff/pending` pd_exit_sequence) |
| The exit bench never saw an entry from regulation | With pd low at the operating point the count can start empty, so the macro ran an exit from t = 0 and was still grounded when pd rose | Benches that start regulating set the count full (`bench/pump_precharge.spice`) |
| `clkgen_timing` counted four missing toggles and 139 ns of skew | Its segments began as pd fell, inside the new exit, and the first lift moves one plate alone | The segments begin 2 us after pd falls |
| The restarts after a 5 us power-down pulse and from a 1.0 V output were judged unsettled at slow_cold 0.6 V | The grounded stage-2 top plates turn the stage-2 PMOS on, which discharge the output into the grounds in power-down and during the exit (1.2 V to 0.06 V in the 5 us pulse), so each restart is a full wake-up | Kept, because power-down clamps the output anyway; the two benches run to 80 and 65 us |
| At entry from regulation the stage-2 PMOS n-well sits 0.41 V below vout and the stage-2 tub 0.43 V below it for about 1 us at slow_cold 0.6 V (open) | Grounding t2b kicks the n-well down through its kick MIM, while the PMOS, its gate grounded, holds t2a at vout, so the well return gated by t2a stays off; the 1 um tub selector follows v1's fall slowly | Open |

### 2.3 Edge-to-decision path at ss 0 C (not adopted)

The variants below were built on the first-cut clock generator and run on `clkgen_timing` at slow_cold
0.6 V (a copy of the bench that also saved the internal nodes). At ss 0 C each gate on the path takes
about 10 ns: window K began 56 to 62 ns after the clock edge, and OPEN, the clear of RUN, its buffer,
ARM and the cmp buffer took another 100 ns. The last change (ARM opened on the RUN latch's own
complement, and the NMOS of kb, ks, runc, run and cmpn 1.68 um wide) opens decisions about 40 ns sooner
and brought the steady ripple at slow_cold 0.6 V from 73.0 to 27.5 mV (regulation_load; the row ripple
there 31.0 mV, efficiency 49.8 %, wake 45.4 us), with 0 double toggles and a skew of 50.9 ns at slow_cold.
It was run on single `signoff sim` benches only (clkgen_timing at three corners; regulation_load at
slow_cold 0.6 V and fast_hot 0.8 V; regulation at slow_cold and tt 0.6 V; powerdown at fast_hot; idle at
tt 0.6 V; wake at slow_cold 0.6 V), and it raised the enabled no-load current to 1190 nA and the steady
ripple at fast_hot 0.8 V to 59.4 mV. Its whole sign-off run, and why it is not adopted, are in section 2.4.

| failure | cause | fix |
|---|---|---|
| The time-out toggle came later (197.9 ns against 171.7 ns) and the skew grew to 107.5 ns with the driver-input NOR NMOS at 3 um and the second pre-driver NMOS at 20 um, on top of the wider path NMOS | The NOR's two-high PMOS stack at L 0.5 then pulled a larger gate, and its slow edge left the second pre-driver conducting through both halves | Both kept at 1 and 12 um |
| 18 toggle errors and a time-out delay of 453 ns when RUN was cleared from window K directly rather than from OPEN | The clear no longer waited for a decision to be owed (the failure of section 2 with a short K) | RUN is still cleared from OPEN |
| With the pre-driver NMOS halved to 8 um (skew 43.9 ns at slow_cold) the macro's operating point was not found at slow_cold 0.6 V; the transient start dropped the output's initial condition (0.19 V instead of 1.2 V), so regulation_load read 214 mV with no regulation | A failed operating point falls back to a transient one that ignores `.ic` (a known ngspice trap); which netlists converge is not predictable | The pre-driver NMOS stays at 16 um, whose netlist converges |
| Window E setting OPEN, with RUN's clear and ARM held off until window P ends, opened decisions 10 ns sooner still after a low or high result but 20 ns later after a timed-out edge (161 to 165 ns) | The clear of RUN then waited on a three-high and ARM on a five-high NMOS stack | Not adopted |
| ARM opened on runr with no wider NMOS gave 1 toggle error and 1 double toggle at slow_cold | Not analysed further | The NMOS from the edge to cmp are 1.68 um wide; 0 and 0 |
| The wider NMOS raised the clock generator's current while holding from 598.5 to 642.8 nA at slow_cold 0.6 V (limit 300 nA) | kb, ks and cmpn switch on every edge, and the wider gates load their inputs | Open (row clkgen_hold_current); with wide NMOS on RUN's latch and clear only, 620.1 nA, but that netlist's macro operating point was not found either |
| Enabled no-load input current 1190 nA at tt 0.6 V against 950.6 nA on the previous netlist (limit 1300 nA, bench idle) | The idle run's single toggles came at an output of 1.215 to 1.23 V, the first 17.6 us in, against 1.207 to 1.214 V before, so the pump ran more often. A 30 us copy of the same deck with more nodes saved toggled at 0.63 us and not again, so the toggle times depend on the run; not analysed further | Open |
| Steady ripple 59.4 mV at fast_hot 0.8 V against 55.8 mV on the previous netlist (limit 60 mV) | Not analysed | Open |

### 2.4 Power-down exit and decision path, third round (not adopted)

Three netlists were run through a whole sign-off run of `signoff/sunlift.toml` on the schematic, each
in a fresh clone (the first by `.ci/run`, whose fault check was then stopped; the others with
`--only spec`): the exit sequence of section 2.2 together with the faster decision
path of section 2.3, the faster decision path alone, and the landed circuit with a retuned divider. A
fourth, a shorter exit in which pdg is pd with its fall delayed by an R C on vin and the plate drivers
themselves pull both plates low under the top-plate grounds (an AOI in front of each driver, the
landed pre-drivers kept), ran on single `signoff sim` benches (pd_exit at three corners and both ends
of vin, regulation at fast_hot, wake at slow_cold 0.6 V). None is adopted: each misses a locked row
that the landed circuit meets.

| failure | cause | fix |
|---|---|---|
| Exit sequence with the faster decision path: all six wake runs start (startup met at every corner, slow_cold 0.6 V wake 46.3 us), every top plate within 44 mV of ground at the exit, ripple 29.4 mV at slow_cold 0.6 V; but ripple 64.9 and 67.4 mV at fast_hot 0.6 and 0.8 V (49.3 and 54.2 mV on the landed netlist), enabled no-load current 1618 nA against 1300 nA (four toggle cycles in the idle window against one), power-down 149.1 nA against 150 nA | The ripple and idle figures move with the phase of the output's limit cycle (below); the pre-driver split of the exit sequence also changes the plate edges | Not adopted |
| Same netlist: regulation_load, wake_clock_pause and load_step at slow_cold 0.6 V started from an output of 0.17 V instead of their 1.2 V initial condition (ripple_steady read 264.6 mV) | No operating point was found, and ngspice's transient fallback drops `.ic` (`traps.md`) | Not mended |
| Faster decision path alone: ripple 62.0 mV at fast_hot 0.8 V against 60 mV; the tt 0.6 V wake run stopped at 5.06 us with "timestep too small" on v1, at the power-down exit of review D2; enabled no-load current 1190 nA | The exit of D2 (both plates driven low, top plates below ground) is where the simulator stalls; ripple as below | Not adopted |
| R C exit: with four 30 um grounds the top plates dipped to -72 to -138 mV at 0.6 V and -216 to -299 mV at 0.8 V (slow_cold to fast_hot) at the exit, against -100 mV; with 120 um grounds -35 mV at tt 0.6 V, -65 mV at slow_cold 0.8 V, -279 mV at fast_hot 0.8 V | The driver NMOS pull the plates low in about 15 ns at ff 70 C 0.8 V, so the grounds carry several hundred uA: the plan's slow ramp (about 1 us) is what keeps the top plates at ground | Not mended; 120 um grounds did not fit the device row of the layout (LVS: nw1a merged with vin) |
| R C exit: ripple 61.5 to 63.4 mV at fast_hot 0.8 V and 56.6 to 69.3 mV at fast_hot 0.6 V; wake at slow_cold 0.6 V 46.1 us and started | As below | Not adopted |
| Ripple at fast_hot 0.8 V swings between 53.5 and 67.4 mV from one netlist to the next | Each toggle lifts the output about 50 mV (a peak 100 ns after the toggle), and the output then falls about 35 mV/us (the 5 uA load and about 2 uA back into the held pump), so the loop settles into one toggle every sixth clock edge; a decision one edge early or late adds 6 to 9 mV at either end of the window, and where the window catches that is set by small timing changes anywhere in the loop | Open: the step at 0.8 V must come down, or the held pump's back-current (review D1), before the fast_hot ripple has a margin that survives a change |
| In the R C exit runs at fast_hot 0.8 V the loop first toggled at an output of 1.230 V, and that level fell to 1.206 V over 30 us | The divider's compensation MIMs are equal, but the xhigh poly's own capacitance to substrate (half a segment's at each end, in the kit's model) slows the top half: just after a step the ratio is low (`div_ratio` prints step_ratio 0.480 against 0.499 at DC at tt in the recorded CI run; 0.486 1 us after a step in a divider-only deck) and settles with the divider's R C, about 12 us | A top MIM of 22.6 um against 22 um brings the ratio 1 us after a step within 0.6 % of DC at every corner (divider-only deck) and removed the drift. Run through a whole sign-off run on the landed circuit, it moved the ripple to 44.3 / 55.9 / 58.0 / 53.5 mV (tt, slow_cold, fast_hot at 0.6 V; fast_hot 0.8 V) from 30.5 / 50.9 / 49.3 / 54.2 mV, wake to 47.1 us at slow_cold and 25.8 us at fast_hot, and the idle run then held a single toggle burst in its 100 us, so iq_enabled could not be measured; with a 160 us record (a `signoff sim` run of idle at tt 0.6 V) it read 1056 nA over three toggle cycles (950.5 nA landed). Not adopted: every locked row is met, but the ripple margins came out smaller, the idle bench and the datasheet's runs would have to be redone, and the gain shows in no row |

### 2.5 Loop held open by late decisions at slow_cold

At slow_cold and 0.6 V a run of time-outs could hold the loop open, with the pump toggling on every
clock edge until the output reached its open-loop level. Over 24 mismatch samples of the bench
`regulation` (row vout_mean_mismatch_cold, `signoff sim` of the landed circuit) the mean output read
1.281 V in sample 9 and 1.395 V in sample 19 against 1.275 V, and five other samples read a ripple of
86 to 119 mV. The steady ripple of 73.0 mV at slow_cold (the row of section 2 above) came from the same
runs of time-outs. The mend and the attempts on the way are listed below (schematic; the internal
timings are from a copy of `regulation_load` that saves the control's nodes, nominal slow_cold 0.6 V
unless a sample is named).

| failure | cause | fix |
|---|---|---|
| Runs of time-outs: the mean output left the band in 2 of 24 mismatch samples and the pump ran on every edge for up to 2 us in the nominal run | RUN, set by lo or by an edge that found the decision open, was cleared only once OPEN was set in window K, and ARM opened only after that clear. The decision after a toggle therefore opened up to 191 ns after its edge, against 117 to 141 ns after a hold, and in the runs of time-outs it answered 237 to 270 ns after its edge, around the next edge. That edge timed out, ignored the late hi and made the following decision late again | RUN is ended by the phase flip-flop itself, once its output has taken the master's value (an XOR of the two clears the RUN latch), and ARM no longer waits for RUN. Every decision opens 110 to 121 ns after its edge, with or without a toggle before it, and answers 175 to 217 ns after it. Over the 24 samples the mean output reads 1.198 to 1.217 V and the ripple 15.0 to 23.7 mV, every sample regulating (whole sign-off run) |
| A grace of three chain stages before the time-out check (a check window from stage 3 to stage 6 of the edge chain) left the runs of time-outs in place | Window E forces cmp low at the edge and so resets the comparator: a decision still running at the edge cannot answer inside the grace. The check moved only from about 35 to 50 ns after the edge | Not adopted |
| With RUN ended by the flip-flop but ARM still waiting for it, sample 8 ran open from 61 to 70 us (up to 1.308 V, ripple 130 mV, mean 1.236 V) | A time-out sets RUN in window P, and the RUN pulse lasts about 75 ns at ss 0 C, past window K, so the decision after a time-out still opened about 170 ns after its edge | ARM opens without waiting for RUN: a new decision's result comes at least 60 ns after it opens, long after the RUN pulse has ended. Sample 8 then read a ripple of 20.1 mV with no time-out |
| The new control read a ripple of 61.6 and 66.0 mV at fast_hot 0.6 and 0.8 V (49.3 and 54.2 mV on the landed circuit) | Not the control: decisions were lost in the simulation (section 4) | The sign-off configuration sets ngspice's chgtol to 1e-15 C. The ripple at fast_hot 0.8 V is then 57.5 mV with the new control and 57.7 mV with the landed one (chgtol 1e-16 in a copy of the deck) |
| With chgtol 1e-15 the wake run at tt 0.6 V stopped with "timestep too small" on v1 at 5.08 us, the power-down exit of review D2 (the landed control stopped there too with that option), and the wake runs at tt and slow_cold 0.8 V did not finish in 15 minutes | Both plates fall at once at the exit and every top plate and v1 go 0.5 to 0.75 V below ground, a stiff point the tighter tolerance could not pass | `.option rshunt=1e12` in `bench/wake.sp` (1 TOhm from every node to ground, 1 pA a node at 1 V) carries the 0.6 V runs and fast_hot 0.8 V through; the tt and slow_cold 0.8 V runs stay open with the exit (pending startup). The shunts in every bench (as a sign-off option) stopped `regulation_load` at slow_cold 0.6 V at 0.89 us, again on v1, so they are in the wake bench alone. A 2 ns largest step let the tt 0.8 V run finish in 7 minutes outside CI (wake 17.5 us; 21.1 us with 1 ns), so the figure there depends on the step and is not adopted |
| The model's fit read an idle rate of one decision every second clock edge at tt and slow_cold (every fourth at fast_hot), where the design means every fourth | The edge counter is a ripple counter: c1 toggles about 8 ns after c0 falls, and its decode cz = nor(c0, c1) glitches high between them, inside window K of that edge, so OPEN is set there too. The control before this one behaves the same in the same deck | Not mended (pending idle_rate_decode); the model's fit takes the divide it measures |
| `clkgen_timing` counts one toggle error at slow_cold (0 on the landed circuit) | The power-down exit at the start of its first segment toggles twice (review D2, the double toggle already listed). The count's window starts at the shortest edge-to-toggle delay, 23 ns now against 38 ns, so the exit's first toggle at 1.142 us falls inside it, where the landed circuit's at 1.108 us fell outside | Open with the exit (pending clkgen_toggles) |

## 3. Comparator

| failure | cause | fix |
|---|---|---|
| The up-shifter did not flip at ss 0 C, 0.6 V, vout above 1.1 V | The vin-gated lvt pull-down lost to the vout-gated PMOS load (about 1.2 uA fight) | A series PMOS on each input starves the load; lvt L 0.5 pull-downs |
| hi could assert with vout at 0.64 to 0.69 V | An hvt inverter alone sets too low a floor | hvt-PMOS diode mirrored 2x against the vin-domain keeper |
| A vout-gated NMOS leaker as floor reference spread 0.85 to 1.21 V and slowed hi beyond 200 ns at ss 0 C | Its threshold spread and its channel load on gh | Replaced by the diode mirror, with the keeper as reference |
| lvt output drivers at L 0.35 leaked 128 nA each at ff 70 C, 0.8 V | Short-channel leakage of the lvt PMOS | L 1 (2 nA/um) |
| xh stalled at 0.3 V at ss 0 C | The hi footer (lvt L 0.15, 0.15 uA/um at ss 0 C) lost to the keeper | lvt L 0.5 footer (0.9 uA/um) |
| Reset took 21 ns at ss 0 C | hi waited for xh to recharge through the pull-down's channel | An NMOS on cmpb pulls hi and lo low directly |
| Offset sigma 5.9 mV with a 2 um2 input pair | The kit adds mismatch at short L | 4/1 um pair, 4.2 to 4.6 mV |
| hvt PMOS W 0.42 L 0.5 aborts the run at ss | The model's parameter check fails ("Dsub negative") | That size is avoided |
| Every decision after the first said lo at slow_cold when decisions alternated (7 errors in 16) | fb was stepped 25 ns before cmp rose; through the divider's series switch and 1 pF top MIM fb follows with about 20 ns at ss 0 C, so it had moved only a few mV | The bench steps fb as cmp falls, as a pump toggle does |
| A hi decision took 91 fC from vout at fast_hot | The hvt floor device at W 3 swings its 3 um2 gate with the latch on every hi | Floor device back to W 1, keepers at L 2 (half the floor's reference current): 76.8 fC |
| Two of twelve mismatch samples counted a wrong lo on the supply ramp | The count took vout >= 1.19 V as fb 15 mV over vref, but fb lags vout/2 by about 12 mV on the ramp | The count reads fb - vref itself |
| No result on 5 decisions at vout 0.8 to 1.1 V at slow_cold | The SR latch's weak set pull-up works only from about 1.0 V of vout at ss 0 C | Kept: no result reads as run in clkgen; printed as run_miss_count |

## 4. Benches and measurements

| failure | cause | fix |
|---|---|---|
| Three mid-level crossings of a plate in one toggle | The plate wobbles around mid-swing while the pump switches turn | Plate toggles are counted with a Schmitt trigger at 1/4 and 3/4 of vin |
| comp_timing lo measurements negative | Decision 5 fell on the fb step and came out hi | fb step moved, measurements windowed |
| clkgen_timing counted a toggle in the wrong segment | At 0.6 V a toggle lands more than the 100 ns guard after its edge | Toggles are counted over the edge window shifted by the shortest edge-to-toggle delay |
| Idle current read from start-up toggles (26 uA) | The flying capacitors started empty, and at the idle rate the record held one toggle cycle | Pump rails precharged, a 100 us record, and a window from the first toggle of one burst to the first of a later one |
| The datasheet plots found no 5 uA, 0.6 V run although it had run | The load read from the command (5u) was compared exactly with 5e-6 | Loads and inputs are matched with a tolerance |
| With the drawn pump's top-plate and v1 wiring in the top (0.22 to 0.23 pF a top plate, 0.42 pF on v1), the wake run at tt 0.6 V stopped at 5.08 us with "timestep too small" on v1, and iq_enabled read 1661 nA against 950.5 nA (.ci/run in a fresh clone); with the extraction's whole 0.85 pF a top plate taken to ground, wake at slow_cold 0.6 V was 54.5 us and ripple at fast_hot 0.8 V 64.3 mV (single runs) | 0.62 pF of each top plate's 0.85 pF is Magic's metal4-to-metal3 overlap under the plate's own MIM, which the kit's MIM model already counts; the stop is at the power-down exit of review D2, where both plates fall at once; the idle figure was not analysed | The wiring less that overlap is the estimate; it is not in the landed top (pending top_wiring) |
| The ripple at fast_hot moved by up to 12 mV with small changes to the clock generator, and edges at fast_hot 0.8 V passed with no decision | At ngspice's default chgtol (1e-14 C) a time step of 2.6 ns crossed the whole edge-window chain at a clock edge: c1, e6 and e14 switched in one step, so windows P, K and E never formed and that edge opened no decision (28 of 183 edges in a regulation run at fast_hot 0.8 V, 0 at slow_cold). The chain's nodes hold about 1 fC, below the default tolerance | `[spice] options = "chgtol=1e-15"` in `signoff/sunlift.toml`: no edge lost (0 of 170), at about 1.4 times the run time at fast_hot |
| The restart after a 5 us power-down pulse was judged unsettled at slow_cold | The output was back at 1.22 V 28 us after the pulse, but the 50 us record ended before its 10 us mean had settled | The bench runs to 65 us |
| `.ci/run` did not finish within CI's 7200 s: 7284 s in a fresh clone of e296c69 (the spec check 6117 s, the faults 1097 s), and the landing's CI run of that commit was stopped at 7200 s | On a machine about half as fast as the one of 2026-12-26 (3320 s for the same spec check), the 47 regulation runs took 7.7 to 13.5 minutes each, eight at a time; 16 of them were the samples of vout_mean_mismatch_cold beyond the eight of vout_mean_mismatch, the model bench ran a transistor wake-up at every corner besides the bench wake's run of the same deck, and the project's whole-macro rows ran after the block rows. The slowest run came within 1.5 minutes of the benches' 15-minute time-out | The 24-sample sweep moved to `make sweeps` (`bench/sweeps.toml`, recorded in `doc/sweeps_runs.md`); the model bench with the transistors' wake-up runs at tt alone and `model_fit` holds model_wake_time at every corner; the whole-macro rows come first; whole-macro runs may take 25 minutes (wake 20). `.ci/run` in a fresh clone of affafef: 5371 s, every figure as before |

## 5. Pump layout

| failure | cause | fix |
|---|---|---|
| 3160 Magic DRC errors at the first draw | Vias drawn exactly as wide as their metals | One via procedure paints both metals 0.05 um beyond every via |
| NMOS diffusion and p-taps in the tubs became PMOS diffusion and n-taps | n-well painted over the whole tub after the devices, then erased; Magic keeps the conversion | n-well painted only outside the p-well islands |
| capm.11 and met3 spacing errors at the kick MIMs | Contacts in tabs beside the MIM | Contacts on an extension of the bottom plate 1.6 um from the MIM; top plate carried out on met4 |
| Every port shorted to the substrate on a rerun | `load` read the last run's .mag and the script painted over it | The script deletes its .mag first |
| The junction diodes cannot pass LVS | Magic extracts no well junction, and signoff reads the series-resistance-free pw2dn copy as an ideal element | LVS against the schematic less its junction diodes (the Makefile checks that the removed names are the drawn ones); the drawn junctions are written as a subcircuit that the pump bench ties on |
| Extracted output current 9.7 uA against 13.4 uA on the schematic (gate-plate variant, slow_cold) | Gate-plate tracks beside their complements, long tracks | Quiet rails between paired tracks, gate tracks nearest the devices: 12.0 uA |
| With the drawn junction areas in the pump schematic, the whole-macro wake runs at slow_cold 0.6 V and tt 0.8 V had not finished after 14 minutes (3 to 5 minutes with the estimates) | Not analysed; the power-down exit drives both plates low at once and every top plate below ground (review D2), where the simulator is slowest | The schematic keeps the estimates until the exit sequence is in the macro (pending) |
| Whole-macro runs on the extracted pump took about twice as long as on the schematic (a regulation run at tt 0.6 V: 8.5 against 4.7 minutes) | Magic extracts every finger as its own MOS: 249 switch fingers where the schematic has 28 devices | `scripts/merge_fingers.py` merges parallel fingers into one device with the summed width, areas and perimeters (`make extraction`): 4.5 minutes |
| With the extracted pump and its drawn junctions the wake run at slow_cold 0.6 V stopped with "timestep too small" (at 11.1 us on the node pd; with the power-down exit sequence at 6.6 us on the ramp foot, and at 16.7 us with Gear integration, finger by finger or with rshunt) | Not found; on this clock generator the run stops at the power-down exit of review D2 (both plates driven low, top plates at -0.56 V); with the exit sequence it stops just after the first lift | Open: the macro benches keep the pump schematic (`signoff/pending` pump_layout_in_macro); regulation at tt 0.6 V and wake at tt 0.6 and 0.8 V ran on the extraction |
| With the combined netlist of section 2.4 (exit sequence and faster decision path) and the extracted pump, the wake run at slow_cold 0.6 V stopped with "timestep too small" at 16.4 us (on vin's source) and, with other nodes saved, at 19.4 us on the exit ramp's foot; with Gear integration and with trtol = 1 at 17.4 us, again on the ramp foot | At each stop a time-out toggle had lifted pb about 40 ns before pa fell, and pa, with 0.26 pF of extracted plate capacitance to ground against the schematic's 0.47 pF estimate, was pushed 0.1 V above vin | Open: the phases' overlap at a time-out toggle at ss 0 C (clkgen_phase_skew) is the place to mend; the macro benches keep the pump schematic |

## 6. Model

The real-number model (`model/sunlift.sv`) and its fit (`model/fit.py`) met these failures while they
were built; each fit was checked against the transistors' wake-up at its corner.

| failure | cause | fix |
|---|---|---|
| The pump's charge per toggle read up to 0.2 pC low with 2.5 us vout levels | v1 settles over about 2 us after each vout step | 4 us levels, with the last 2 us averaged |
| A straight line through the pump's charge per toggle ran out to an open output of 3.3 V | At 0.6 V the switches' resistance, not the flying capacitors, limits the charge | Second-order fit in headroom (0.64 % rms at tt) |
| The clamp fitted as a conductance left a 35 % residual | The clamp NMOS is saturated, drawing a near-constant 38 to 48 uA from 1.15 to 0.1 V | Constant current plus conductance (1.3 % residual) |
| The comparator deck said lo for its first 12 us | The divider started from 0 V and its 20 MOhm string settled slowly | The divider starts at 1.22 V with `.ic` on fb and its top node, as `div_ratio.sp` does |
| The clkgen deck stopped at slow_cold ("timestep too small" on pd at 2.18 us) | Power-down exit while the pump's output ramped up from 0 V (review D2) | vout held at 1.2 V as in `clkgen_timing.sp`; the pump's power-down current comes from a power-down segment of the pump deck |
| The model never woke at slow_cold | The toggle was timed from the clk edge; at ss 0 C it comes after the next edge, so the result-to-toggle delay came out negative | Toggles are timed from their own decision; `fit.py` refuses any delay outside a half period |
| The model's wake is 15 % short at slow_cold and 27 % at fast_hot (1.8 % at tt) | The model ramps 5 to 15 % faster at every corner, and the transistors' output wanders after the ramp (fast_hot overshoots to 1.24 V then sits at 1.18 to 1.21 V; slow_cold settles at 1.233 V against the model's 1.203 V), which moves their 2 % settling point | Open (`signoff/pending` model_corners); the specification compares them at typical |

## 7. The power-good control of architecture revision 3 (built, not adopted)

The control of architecture revision 3 (review G1 to G5) was built as a whole: a comparator with a
power-good output `pg`, a clock generator rebuilt around a decision per clock edge with gate phases
`ga`/`gb`, a power-down exit counted on clk edges and a `pdg` output for the pump's grounds, a pump whose
transfer PMOS are gated from gate plates on `ga`/`gb` with grounds on every top plate and v1, its
layout redrawn (signoff/sunlift_pump.toml SIGNOFF PASS on it), the top on the new ports with the
extracted top-plate and v1 wiring, the pump benches driven through the clock generator's own drivers,
and the model following the new control. Its whole-macro runs (schematic, single `signoff sim` runs) met
fewer locked rows than the landed circuit, so the macro keeps the landed circuit; the work is kept in the
repository's history (the merge commit "Power-good control of architecture revision 3, not adopted",
whose other parents hold every file of the first and the second attempts). What it showed:

| run (schematic) | new control | landed circuit |
|---|---|---|
| regulation, tt 0.6 V | regulates; 1.210 V, ripple 30.3 mV, efficiency 41.9 % | 52.2 % |
| regulation, fast_hot 0.6 V | regulates; 1.210 V, ripple 36.9 mV, efficiency 31.0 % | 26.1 % |
| idle, tt 0.6 V (iq_enabled, limit 1300 nA) | 3072 nA | 950.5 nA |
| wake, slow_cold 0.6 V (limit 50 us) | not settled in 70 us: the output stalls at 1.10 to 1.12 V with a toggle on every edge | 47.9 us |
| wake, slow_cold 0.6 V, exit figures | every top plate and v1 at or above -33 mV, junctions at most 32 mV forward over the exit | top plates to -0.75 V (review D2) |
| pump_hold through the clock generator, fast_hot 0.6 V | 172 nA (limit 300) after toggling; 27 uA when the phases hold at once after a long power-down | 3906 nA |
| clkgen power-down current, fast_hot 0.8 V (its bench, vout held) | 768 nA, against 60 nA planned; the locked ipd is 150 nA | 135.5 nA for the whole macro |

### 7.1 Comparator with pg

| failure | cause | fix |
|---|---|---|
| hvt detector against a vin-domain lvt keeper tripped at 0.955 to 1.09 V over corners and the ends of vin | The keeper's current goes with (vin - Vt)^2: 90 to 135 mV of trip | Reference of two standard-Vt NMOS diodes on vout: rising trip 1.043 to 1.046 V over corners |
| Reference at L 20 flattened the current ratio above 1.05 V at ff 70 C | The hvt device leaves weak inversion while the stack current grows exponentially | Stack and sinks at L 10, two in series, W 1 |
| W 0.42 hvt stacks tripped below 0.9 V at ff 70 C and at 1.07 V at ss 0 C | Narrow-width threshold moves differently over corners | hvt W 1.1 |
| pg rose at 0.63 to 0.8 V on an 80 mV/us ramp | Femtoamp taps follow vout through their readers' gate capacitance | A vin-side not(vout) grounds the taps; a vout-gated PMOS holds pg's complement |
| pg chattered at ff 70 C near its threshold | A nanoamp, low-gain node read by an inverter | Schmitt triggers on both taps |
| Relaxation oscillation of pg at ff 70 C | The hysteresis switch at the bottom of a 12-device leg charged the leg's inner nodes when it opened | Switches at the top of the leg and of the hi-floor sink |
| pg took 30 us to rise at ss 0 C 0.6 V | Standard-Vt PMOS in the vin shifter (about 10 nA) | lvt L 1 loads and driver, lvt NMOS driver |
| hi gated only by the static tap first rose at 1.25 V on a 26 mV/us ramp (66 misses) | The nanoamp detector lags fast ramps | The first cut's hvt floor path kept beside it: the floor is the lower of the two |
| A hi decision took 94 to 97 fC at ff 70 C | A 0.15 um tap device drove about 100 uA into the gh diode | That device at L 1 |
| Open: pg rises about 200 mV late on a 26 mV/us ramp at ss 0 C; the hysteresis reads 27 to 36 mV static but 40 to 74 mV on 0.5 mV/us ramps; the charge over a decision period with pg's static current is 93.6 fC at fast_hot against 80 fC | The detector runs at 0.5 to 3 nA | Not mended |

Figures (its benches at every corner with mismatch): pg rising 1.027 to 1.050 V, falling 0.979 to 0.997 V,
at least 11 mV above the highest hi floor of its die; no miss from vout 0.9 V; decision 64.2 ns at
slow_cold; pg's static current 21 nA from vout at tt and 53 nA at fast_hot.

### 7.2 Clock generator around pg, first attempt

Its benches (schematic, every corner): 386 transistors against the 120 to 150 planned; at tt and
fast_hot every timing row met; at slow_cold start delay 239 ns (limit 100), toggle delay 314 ns (150),
skew 25.8 ns (10) and 5 toggle errors; held current 389 / 316 / 2663 nA (tt / slow_cold / fast_hot at
0.6 V); power-down current 71 nA at tt and 768 nA at fast_hot 0.8 V; drivers' on- and off-currents met;
the exit from pd falling to the first lift 7.6 to 9.0 us.

| failure | cause | fix |
|---|---|---|
| The idle rate engaged after a few toggles (tt) | The counter was cleared by `run`, a pulse a few gates wide that the L 1 clear gates filtered out | A run flag (an L 1 latch) holds the clear until the next decision opens |
| The run flag cleared as soon as it was set | It was reset by `cmp`, and `lo` arrives while `cmp` is high | Reset only while a decision is open and unanswered |
| Below pg only the first edge toggled (tt) | The edge pulse lasted only the copy latch's delay | Four L 1 inverters delay the copy latch's data |
| The exit never ended at ss 0 C | L 1 counter pull-ups were only 1.8x their standard-Vt keepers | Pull-ups 0.84/1, keepers at L 8 |
| Plate rise 150 ns at ss; the vmax rail sagged to 0.8 V | The well shifter's slow output left both well switches on | Shifter PMOS L 4, NMOS 4 um, vmax-domain buffers, selector 20/0.5 and 4 pF on vmax |
| A plate stuck at 0.28 V through the exit (ff 0.8 V) | Its driver well sat at vin while not ready: about 9 uA against the ramp resistor | Well switched from the side request and ready |
| Plates floored at about 70 mV after the ramp (ff 0.8 V) | Off-driver leakage through the 78 kOhm ramp | A clamp NMOS from count 12; pdg at count 14, ready at 15 |
| Held current 5 uA at ff 70 C 0.6 V | Pre-driver PMOS up to 40 um lvt L 0.35 off in a hold | Pre-driver PMOS in the max(vin, vout) well: 2.66 uA; the rest is decision logic (open) |
| Gates never made at ss with a toggle every edge | Break waited for the 4 pF gate load through a reverse-biased PMOS; make through a 4-high NAND | Gate-driver wells switched too, the plate latch opens on both drivers' command (open at ss) |
| Every other edge lost at ss with the copy-latch gates in the vmax well | The copy latch closed too late | Reverted |
| Open, found in the integration runs: each toggle draws 0.86 pC from vout into the driver wells (15 % of the pump's output charge at tt); clkgen's input charge a toggle beyond the plates' own is about 3.4 pC at tt; at ss 0 C the break comes about 100 ns after the edge, the plates cross about 185 ns after it and the make about 235 ns, so the transfer PMOS conduct about 120 ns of each 250 ns half period | Well switching between vin and vout on every toggle; 300/200 um drivers; a sequence of about 300 ns at ss 0 C | Not mended in the first attempt |

Second attempt (432 transistors; schematic, single `signoff sim` runs): the phases follow clk directly
below pg, break and make rebuilt around a 3-input NAND that reads its own plate near 70 % of vin and the
twin plate below 25 %, driver NMOS 140 um, an exit counted to 7 edges with a stepped ramp, the power-down
bench with vout clamped to 0 V. At slow_cold: start delay 191 to 209 ns (limit 100), toggle delay 297
to 315 ns (150), skew 30 to 34 ns (10), the transfer window 21 to 34 % of the half period (asked 60 %),
4 toggle errors, 0.84 pC a toggle from vout, the pump through these drivers 8.27 to 9.93 uA at 1.15 V
(10.07 to 11.14 uA mean); held current 336 nA at slow_cold, 454 nA at tt, 3.2 to 3.8 uA at fast_hot
0.6 V; power-down 1544 nA at fast_hot 0.8 V with vout at 0 V; exit 3.55 us (fast_hot) to 4.54 us
(slow_cold) from pd falling to the first lift.

| failure | cause | fix |
|---|---|---|
| Smaller well switches: plate rise 160 ns at ss 0 C, the gate phases never made | The shifter NMOS no longer beat its L 4 cross-coupled PMOS, so the driver wells stayed at vout | Sizes put back; the 0.84 pC a toggle from vout is mostly these switches' gate charge and the well capacitance (open: needs another well scheme) |
| pdg fell at count 7 and rose again before ready | The ripple counter passes through other codes on its way from 7 to 8 | pdg at count 6, ready at count 7 |
| The idle rate never began | The exit's counter clear fired again at every later count of 7 holds | The clear gated by the exit ramp |
| The first lift crawled after ready | rdy at L 1 drove about 0.4 pF in 500 ns at ss 0 C | Wider, shorter rdy gates |
| Held current 6.8 uA at fast_hot 0.6 V | Pre-driver pull-ups moved to a vin body for speed | L 0.5 with wider W: 3.2 to 3.8 uA (open) |
| Make 3 to 7 ns before the plate's 90 % point at tt and fast_hot | The gate-phase NAND read the plate at a low threshold | Skewed sense near 70 %: fast_hot margin +7.6 ns, but the slow_cold window fell from 41 % to 21 % (open) |
| At the exit at fast_hot 0.8 V with vout at 0 V pdg falls before the plates are below 50 mV | With vout at 0 the driver wells sit at vin and the off 300 um driver PMOS leak about 6 uA into the ramp resistors | Open |
| Power-down 1.5 uA at fast_hot 0.8 V with vout at 0 V | Stacked pull-ups of the low pre-driver nodes have vin across them; their body on vout gives nothing once vout is clamped | Open (the first attempt's 768 nA was taken with vout at 1.2 V) |

### 7.3 Pump with gate plates and grounds, first attempt

Behavioural phases with the clock generator's edges and skew (schematic): pump_current_1v15 22.5 / 10.24 /
36.7 uA, mean 22.2 / 10.58 / 37.7 uA (limit 13 at slow_cold), step 44.8 mV at fast_hot (40), charge
ratio 3.50 at slow_cold (3.26), held current 50.8 nA at fast_hot 0.6 V (limit 300; 3906 nA landed),
junctions start 476 to 522 mV, run 157 to 325 mV, power-down 91 to 302 mV, exit 196 to 348 mV, top
plates at exit -18 to -72 mV. Through the clock generator's drivers at slow_cold: 8.3 uA at 1.15 V and
10.2 uA mean.

| failure | cause | fix |
|---|---|---|
| 9.9 uA from vin in power-down | The n-well return to the tub (vin) and the n-well follower both on with the plates grounded | A series device opened by pd |
| 98 nA in power-down at fast_hot 0.8 V | An lvt series device at Vgs 0 and a 16 um L 1 stage-1 tub selector | Standard-Vt series device, selector 4/1, pw1 grounded in power-down |
| Stage-2 gate plate at -0.56 V and v1 at -0.16 V at the first gate edge after the exit | Gate plates left at v1 = 0 | A floor device keeps the gate plate up once pd is low (still -0.19 V at slow_cold, open) |
| Plate 0.37 to 0.42 V above its n-well at the make (tt) | The PMOS's own gate-to-well capacitance kicks the well with its gate plate | Kick 50 -> 9 fF, 0.5 pF well capacitor to the output, follower gated by the twin plate: 0.27 V at tt, 0.33 V at fast_hot (open) |
| Stage-1 plates 0.7 to 0.78 V above their n-wells at the exit | n-well returned to v1, still at 0 V | Return to the stage tub |
| Flat about 10 uA from vout 0 to 1.15 V at slow_cold (I-V at held vout) | At vout 0 the stage-1 plates sag to 0.37 to 0.43 V, below vin; the gate plate's on level is the stage input, so the transfer PMOS gets only 0.39 V of gate drive where a cross-coupled gate (the sagging twin plate) gets 0.6 V | Open. Tried: stage-2 PMOS cross-coupled (+1.5 uA at vout 0); p-wells on the stage input (mean 12.8 uA, exit junctions 640 mV: pw1 snaps to vin with the plates at 0, review G4); p-wells on diode clamps to each plate with a weak pull-up (mean 11.9 uA); flying MIMs 110 um square (+47 %, but the step at fast_hot grows with them); NMOS 720 and 960 um (less) |
| After a long power-down, or from the operating point at t = 0, both gate plates of a stage sit low (0.3 V at tt 0.6 V for stage 1) and both PMOS of a stage conduct: a hold right after the exit takes 3.5 uA (tt) to 27 uA (fast_hot 0.6 V) from vout | Each gate-plate restore is gated by the twin gate plate, so with both low neither turns on; the floors sit at vin less a threshold | Open. Tried: the restore gated by its own flying plate (exit junctions 560 to 670 mV), restoring to the twin flying plate (600 to 640 mV), a floor at v1 less a threshold (no help without toggles) |

Second attempt (schematic, single `signoff sim` runs): the stage-1 gate plates made a latch (the restore
to vin kept, a lift to a new rail vh1 = max(v1, vout) gated by the twin gate plate), the stage-2 gate
plates given a second restore to v1 gated by stage 1's twin gate plate, and a bench that holds at once
after a long power-down (pump_hold_cold). Held current after toggling 7.4 / 2.2 / 227 nA (tt / slow_cold /
fast_hot, 0.6 V); held at once after power-down 86 / 69 / 704 nA (limit 300); strength through the
drivers at slow_cold unchanged (10.20 uA mean, 8.29 uA at 1.15 V); exit junction 368 mV at fast_hot
0.8 V (the stage-2 ground's p-well); the enabled idle current of the whole macro 3323 nA at tt 0.6 V
against 3058 nA with the first-cut pump in the same macro, so the idle figure is set by the new clock
generator and the loop, not by the pump.

| failure | cause | fix |
|---|---|---|
| Output charge a toggle 13 % lower (2.13 against 2.49 pC at slow_cold) with the stage-1 lifts on the stage-2 tub | Charge the gate plates pushed into the tub raised it and the stage-2 n-wells | The lifts on their own rail vh1 with a 1/1 selector pair |
| Held at once after a long power-down at fast_hot: 704 nA | With vout held at 1.2 V through the power-down, no node of the pump sits above vout before a toggle, so nothing can charge the off stage-2 gate plate above it | Open (in the macro vout is clamped to 0 in power-down and the pump toggles below pg before any hold) |
| A gate plate 505 mV above its lift's n-well at start-up (fast_hot 0.8 V) | The n-well selector is off while both gate plates are high | Open |

### 7.4 Pump layout for the gate-plate pump

signoff/sunlift_pump.toml ended in SIGNOFF PASS on it (505.5 x 174.6 um, 66 devices and 8 ports in LVS,
extracted pump_current_1v15 23.10 / 10.03 / 37.75 uA at tt / slow_cold / fast_hot).

| failure | cause | fix |
|---|---|---|
| 100 DRC errors (LU.2.1) with 20 um NMOS fingers | n-diffusion in a tub more than 15 um from a p-tap | A second tap strip above the drain bars of rows taller than 14 um |
| 72 metal2 spacing errors at the 2 um kick MIM | Its two stubs were 0.5 um apart | Kick bottom plate at least 3 um wide |
| Extracted 9.85 uA at slow_cold against 10.10 uA on the schematic | Stage-2 gate-plate and top-plate wiring to quiet nets | Stage-2 gate-plate devices nearest the crossovers, restore in its own small tub, tracks ordered by cost: 10.03 uA |
| DRC errors (tap spacing to n-well) with a 3 um gap before the restore tub | The floor devices' p-tap sat 0.13 um from the tub's n-well | The tub gap used before every tub |
| Track pitch 3 um gave 9.82 against 9.85 uA extracted at slow_cold | More fringe capacitance to the substrate | Pitch kept at 2 um |
| Extracted current inflated by about 0.47 uA at slow_cold | Magic counts the metal4-to-metal3 overlap under each MIM (677 fF a flying MIM) besides the MIM device; the first layout's figures carried the same | Open: 9.56 uA without it; about 92 um flying MIMs would be needed |
