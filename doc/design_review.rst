Sunlift design review
=====================

1. Findings
-----------

The plan and the first whole circuit were reviewed by working concrete cases through them. The table
below keeps each fault that held: its failing case, its severity, the fix taken (or the reason for
none), the run that covers it and that run's result. Runs are rows of ``signoff/sunlift.toml``,
``signoff/sunlift_pump.toml`` or ``bench/sweeps.toml``; results come from the ``signoff run`` recorded in the README
(section 2) unless a line names another run, and say whether they are schematic or extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 15 15

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering run
     - Result
   * - R1
     - A fixed decision delay in the vin domain stops tracking the comparator, which runs from vout; at 0.8 V every decision is late and vout runs open.
     - High
     - Self-timed control: a result line ends the decision; none by the next edge counts as run.
     - ``clkgen_timing`` (early, late, absent); ``regulation`` ripple at fast_hot 0.8 V
     - Met: ripple at fast_hot 0.8 V 57.5 mV (limit 60), one toggle every sixth edge. Open at slow_cold: one toggle error and one double toggle, both from the power-down exit at the start of the bench (D2), and a 174 ns time-out delay. The earlier 54.2 mV there, and the 53.5 to 67.4 mV of the variants in doc/failures.md 2.4, came from runs in which the simulator lost decisions at fast_hot (doc/failures.md, section 4); at chgtol 1e-15 the previous and the present control read 57.7 and 57.5 mV, and the eight mismatch samples of ``vout_mean_mismatch`` at fast_hot 0.8 V read 57.5 to 65.1 mV (no ripple row runs mismatch).
   * - R2
     - Kickback through the 100 kOhm reference source shifts vref by tens of mV.
     - High
     - 2 pF MIM on vref inside the comparator.
     - ``comp_kickback`` at every corner
     - Met at every corner: 0.50 / 0.74 / 0.45 mV left (tt / slow_cold / fast_hot).
   * - R3
     - No single node can bias the deep n-well of both stages in every mode.
     - High
     - One tub a stage, on a max selector of the stage's rails.
     - ``pump_strength`` junction rows
     - Met: drawn diodes at most 137 mV forward; switch junctions 439 to 645 mV forward, open (D7).
   * - R4
     - pd-driven well returns cannot work above vin.
     - Medium
     - pd-driven returns only on vin or vss.
     - ``powerdown`` at fast_hot 0.8 V 70 C
     - Met: 135.5 nA at fast_hot 0.8 V 70 C (limit 150).
   * - R5
     - A decision latched in the vout domain can hold the pump off in start-up.
     - High
     - Decision state in the vin domain; hi cannot assert below about 1.0 V; the SR latch is cleared every decision.
     - ``comp_supply``; ``wake``; ``wake_charged``, ``wake_pd_pulse``, ``wake_clock_pause`` at slow_cold
     - Met: hi floor 1.004 to 1.072 V over corners and mismatch; wake at every corner at 0.6 V; restarts from a charged output, after a 5 us power-down pulse and after a 20 us clock pause at slow_cold. Open: the tt and slow_cold 0.8 V wake runs timed out (D2).
   * - R6
     - A ratioed vin-to-vout shifter burns the idle budget.
     - Medium
     - Cross-coupled shifters with no static path.
     - ``idle``
     - Met: 1125 nA at tt 0.6 V over two toggle cycles of the idle run (limit 1300).
   * - B1
     - The wake-up budget left out the 5 uA load.
     - High
     - Pump floor of 10 uA at 1.15 V and 13 uA mean at slow_cold.
     - ``pump_strength`` at every corner; ``wake``
     - Met 10.12 uA at 1.15 V at slow_cold; open: mean 12.0 uA against 13. Wake 45.3 us at slow_cold (limit 50).
   * - B2
     - clkgen timing and its power-down leakage could not both hold.
     - High
     - lvt logic behind a pd-gated header; plate drivers with forward body bias.
     - ``clkgen_timing``; ``powerdown`` at fast_hot
     - Power-down met (135.2 nA); clkgen timing open at slow_cold (skew 51.2 ns).
   * - B3
     - A decision on every edge costs more than the idle limit allows.
     - Medium
     - Idle rate of one decision in four edges after 16 holds.
     - ``idle``; ``load_step`` at slow_cold and fast_hot
     - Met: idle 1125 nA at tt; load step out of the idle rate stays within 1.192 to 1.239 V at slow_cold and fast_hot. The idle rate opens every second edge at tt and slow_cold, where a glitch of the edge counter's decode adds a decision (pending idle_rate_decode).
   * - B4
     - The CI time budget was spent before any block bench.
     - Medium
     - Regulation runs end 40 us after the output reaches its band.
     - the CI run (README, section 5)
     - Open: the spec check took 80 min on 8 cores (``.ci/run`` 5371 s, within CI's 7200 s); whole-macro runs 5 to 14 min, the tt and slow_cold 0.8 V wake runs more than 20.
   * - C1
     - A decision that finishes just after the next edge toggles the pump twice.
     - High
     - One toggle at a time-out; the next decision opens only after both result lines were seen low.
     - ``clkgen_timing`` at every corner
     - Met at tt and fast_hot. At slow_cold one toggle error and one double toggle, both from the power-down exit at the start of ``clkgen_timing`` (D2), open.
   * - C2
     - done reaches clkgen before hi has passed its latch, so clkgen can take the wrong decision.
     - High
     - Two result lines, hi and lo, both low in reset.
     - ``comp_timing`` (wrong line), ``comp_supply``
     - Met at every corner: wrong line at most 6 mV; no decision with both lines high.
   * - C3
     - With a 35 % clock duty at ss 0 C a decision is unfinished at the next edge and counts as run.
     - High
     - clk duty specified as 35 to 65 %.
     - ``regulation_duty35``, ``regulation_duty65`` at slow_cold
     - Met: both duty limits regulate at slow_cold.
   * - D1
     - Static current at fast_hot 0.6 V: clkgen 9.1 uA while holding, the pump 3.9 uA back from vout; efficiency 26.2 %.
     - High
     - Planned: held PMOS gates from auxiliary capacitors, drivers' wells reverse-biased, lvt only on the decision path. Built in a pump variant (230 nA held) and a clkgen rewrite (1.7 to 5 uA), neither adopted (doc/failures.md, 1.1 and 2.1).
     - ``clkgen_hold_current``, ``clkgen_hold_current_hot``, ``clkgen_driver_ioff_p``, ``pump_hold_current``, ``efficiency``
     - Open: clkgen holds 661 nA (tt) and 10.4 uA (fast_hot), of which the off driver PMOS leak 3.34 uA (``clkgen_drivers`` at fast_hot 0.8 V, a ``signoff sim`` run); the pump returns 3.9 uA at fast_hot; efficiency 26.2 % at fast_hot 0.6 V.
   * - D2
     - Power-down exit drives both plates low at once and every top plate below ground; the simulator stalled at slow_cold 0.8 V.
     - High
     - Planned: parked phases, grounded plates, a slow exit ramp under pdg. Built in the clkgen rewrite and the pump variants, then in the present clkgen and pump (pdg from a clk-edge count, four top-plate grounds); neither adopted.
     - ``wake`` and ``startup`` at every corner and both vin ends; ``pd_exit`` (second build)
     - Open: 4 of 6 start-up runs pass; tt and slow_cold 0.8 V timed out after 20 minutes (tt 0.8 V finished before the benches' chgtol of 1e-15). The second build kept every top plate within 45 mV of ground and started all six (schematic, ``signoff sim`` runs), but raised the ripple at slow_cold 0.6 V to 64.3 mV (doc/failures.md, 2.2); with the faster decision path added, all six started in a whole sign-off run, but the ripple at fast_hot 0.8 V rose to 67.4 mV and the enabled current to 1618 nA; an exit delayed by an R C, the drivers pulling the plates low, took the top plates to -299 mV at fast_hot 0.8 V (doc/failures.md, 2.4).
   * - D3
     - No SR latch; a slow_cold mismatch sample said lo on every decision (vout 1.324 V).
     - High
     - SR latch after the StrongARM, cleared by its precharge; results pass only after regeneration.
     - ``comp_*`` rows at every corner with mismatch samples; ``vout_mean_mismatch``
     - Met: the worst mismatch sample of each corner at 1.220 / 1.211 / 1.232 V (tt / slow_cold / fast_hot, 8 samples a corner) and 1.198 to 1.217 V over 24 samples at slow_cold; offset sigma at most 3.8 mV; fresh results on alternating decisions at every corner.
   * - D4
     - Silent holds at fast_hot 0.6 V gave 69.7 mV of ripple.
     - Medium
     - Traced in the clkgen rewrite: an owed decision that never opened left no trace; an owed decision found at an edge counts as run there. The first-cut clkgen is kept.
     - ``ripple`` at fast_hot
     - Met in the macro's regulation: ripple 57.5 mV at fast_hot 0.8 V (was 69.7 mV).
   * - D5
     - CI took 24.8 min, whole-macro runs 150 to 380 s.
     - Medium
     - Regulation runs stop 40 us after the band is reached; block rows at every corner added; the 24-sample sweep at slow_cold runs in ``make sweeps`` and the model's transistor wake-up at typical alone.
     - the CI run
     - Open: ``.ci/run`` in a fresh clone took 7284 s with 24 mismatch samples at slow_cold in the sign-off, and 5371 s (spec 4772 s, faults 521 s) with them in ``make sweeps`` and the model's transistor wake-up at typical alone; see B4.
   * - D6
     - The NMOS switches had no body bias.
     - Medium
     - Built in the pump variants (a p-well a switch, kick MIM, return); not adopted because of skew intolerance and strength at slow_cold.
     - ``pump_strength`` at every corner (variants: doc/failures.md, 1.1)
     - Open: not in the macro (pending nmos_body_bias).
   * - D7
     - Switch junctions beyond the 0.3 V bound with no row.
     - Medium
     - Rows on every switch junction and drawn diode.
     - ``pump_junction_forward``, ``pump_switch_junction`` at every corner
     - Rows built; pump_switch_junction open (645 mV at fast_hot).
   * - D8
     - The hi floor had no upper bound.
     - Medium
     - Floor re-centred; upper bound 1.10 V over corners and mismatch.
     - ``comp_hi_floor``, ``comp_hi_floor_top``
     - Met: highest floor 1.072 V at slow_cold over mismatch (bound 1.10 V).
   * - D9
     - The crossings of the ranges were never run.
     - Medium
     - ``make crossings`` runs each block's shortest bench at the crossings.
     - doc/crossings.md
     - Run and recorded (doc/crossings.md); clkgen skew at ss with MIM high, clkgen leakage at ff, pump junctions and the divider's pd leakage at ff 0.6 V missed there (pending crossings_misses).
   * - D10
     - ``make sim`` failed on a clean clone and ran eight mismatch samples.
     - Low
     - The plot reads the folder signoff writes; one run, no samples; Python packages installed by make.
     - ``make sim`` in a fresh clone
     - Met: ``make sim`` passes in a fresh clone with one regulation run and its plot.
   * - E1
     - No well rail can reverse-bias the held stage-2 PMOS; an NMOS well on a max selector is forward.
     - High
     - Gate plates for the held PMOS, NMOS wells returned to their source (pump variants, not adopted).
     - ``pump_hold_current`` at every corner
     - Open: 3.9 uA held at fast_hot with the first-cut pump; 220 nA in the skew-tolerant variant, not adopted.
   * - E2
     - An SR latch that keeps its state hands clkgen the previous decision.
     - High
     - The precharge clears the latch.
     - ``comp_alternate`` at every corner
     - Met at every corner: 0 stale results.
   * - E3
     - The idle rate broke the rule that a missing decision counts as run.
     - Medium
     - Skipped edges are scheduled holds (first-cut clkgen: its idle rate counts only due decisions).
     - ``idle``, ``load_step``
     - Met: idle 1125 nA at tt; the load step recovers at slow_cold and fast_hot.
   * - E4
     - No power-down parking gave empty capacitors, a rising first edge and 150 nA together.
     - High
     - Parking high with grounded plates and a slow exit ramp (built in the variants, not adopted).
     - ``powerdown`` at fast_hot; ``wake``
     - Met for the current (135.2 nA; 149.1 nA with the second exit build); the exit sequence is open (D2).
   * - E5
     - The static and timing budgets could not both hold with the first cut's gate count.
     - High
     - A gate-list rewrite (449 transistors, not adopted).
     - ``clkgen_hold_current``; ``clkgen_timing`` at slow_cold
     - Open: 661 nA held at tt; the rewrite (449 transistors) did not work at every corner.
   * - F1
     - After start-up the loop's threshold settles over about 30 us: at fast_hot 0.8 V the first toggles came at an output of 1.230 V, falling to 1.206 V.
     - Medium
     - The divider's compensation MIMs are equal while the top half's poly also loads its nodes to substrate, so the ratio just after a step is low and settles with the divider's R C (12 us). A top MIM of 22.6 um against 22 um mends it in a divider-only deck; not adopted (doc/failures.md, 2.4).
     - ``div_ratio`` (its printed step_ratio, no row)
     - Open: step_ratio 0.480 against a DC ratio of 0.499 at tt. The retuned divider met every locked row in a whole sign-off run (iq_enabled from a 160 us idle run, 1056 nA) but is not adopted (doc/failures.md, 2.4).

   * - G1
     - The window-chain control cannot meet leakage and timing together: clkgen holds 10.5 uA at fast_hot 0.6 V, window K opens about 60 ns after the edge at ss 0 C, a time-out toggle lands 172 ns after its edge, steady ripple 73 mV at slow_cold.
     - High
     - The control of architecture revision 3 (pg, a decision per edge, no time-out) built with a new clock generator and comparator (doc/failures.md 7.1, 7.2); not adopted: its first attempt holds 389 / 316 / 2663 nA (tt / slow_cold / fast_hot, 0.6 V), takes 239 ns from edge to toggle below pg and 314 ns after lo at slow_cold, and has 386 transistors. The rows clkgen_start_delay (edge to toggle below pg, taking the limit of clkgen_timeout_delay), clkgen_result_delay and clkgen_toggle_delay replace clkgen_timeout_delay in that design.
     - ``clkgen_timing`` at every corner; ``regulation_load`` (ripple_steady)
     - Open on the landed circuit (figures of section 2 of the README). The new clock generator's figures are single ``signoff sim`` runs of its benches, schematic (doc/failures.md 7.2).
   * - G2
     - The plate drivers set the skew and the hot driver leakage: pa-pb skew 85 ns at slow_cold (pb one gate deeper than pa), the off driver PMOS leaks 3.34 uA at fast_hot 0.8 V with its well at vin.
     - High
     - pa and pb from one latch through equal chains, driver wells on max(vin, vout) when off (doc/failures.md 7.2): off PMOS 624 nA at fast_hot 0.8 V (limit 750), but skew 25.8 ns at slow_cold and 0.86 pC a toggle from vout into the switched wells; not adopted.
     - ``clkgen_timing`` skew, ``clkgen_drivers`` at every corner
     - Open on the landed circuit.
   * - G3
     - Gate plates on the plate phases cannot tolerate skew; the held cross-coupled PMOS take 3.9 uA from vout at fast_hot 0.6 V.
     - High
     - Transfer PMOS gated from gate plates on their own break-before-make phases ga/gb (doc/failures.md 7.3): through the new clock generator's drivers the held pump takes 172 nA at fast_hot 0.6 V after toggling, but 3.5 to 27 uA when the phases hold right after a long power-down (both gate plates of a stage low, neither restore on); not adopted.
     - ``pump_hold`` through the clock generator at every corner
     - Open on the landed circuit (3906 nA at fast_hot).
   * - G4
     - The power-down exit collapses both phases (both driver NORs read the collapsed gated supply), the phase register has no reset, only t1a and t1b have grounds; the junction row mixed modes.
     - High
     - Exit sequence counted on clk edges with pdg for the pump's grounds on every top plate and v1 (doc/failures.md 7.2, 7.3); in the whole macro at slow_cold 0.6 V every top plate stayed at or above -33 mV and every pump junction within 32 mV over the exit; the exit takes 7.6 to 9.0 us; not adopted. The landed benches now read the exit's junctions and top plates in the macro (rows exit_junction, exit_top_plate on ``wake``).
     - ``wake`` at every corner and both ends of the input (exit_junction, exit_top_plate)
     - Open on the landed circuit (top plates to -0.74 V, review D2).
   * - G5
     - Benches that flatter: pump benches on ideal complements, one junction maximum over every mode, steady-state benches whose dropped .ic goes unnoticed, no top-plate or v1 wiring in the top.
     - Medium
     - Every whole-macro bench now fails when vout at its first point is not the deck's .ic level within 50 mV (scripts/measure.py), and the regulation bench prints the input and output currents over the holds. The drawn pump's top-plate and v1 wiring (0.22 to 0.23 pF a top plate and 0.42 pF on v1, the extraction less Magic's overlap under each plate's own MIM) was put in the top and run through a whole sign-off run (.ci/run in a fresh clone): the landed circuit's wake run at tt 0.6 V then stopped with "timestep too small" on v1 at the power-down exit of review D2 (so wake, startup and model_wake at tt gave no figure) and iq_enabled read 1661 nA; single runs gave wake 48.4 us at slow_cold 0.6 V and ripple 57.0 mV at fast_hot 0.8 V. The wiring is therefore not in the landed top. The pump benches through the clock generator's drivers and the junction rows a mode were built for the revision-3 design (doc/failures.md 7) and are not in the landed benches.
     - ``regulation``, ``idle``, ``wake`` and the other whole-macro benches
     - Partly mended: the start check and the held currents landed; the wiring and the pump benches through the drivers open (``signoff/pending`` top_wiring, pump_drive_benches).
   * - H1
     - Over mismatch at slow_cold 0.6 V late decisions after each toggle held the loop open (sample 19: 1.395 V).
     - High
     - The phase flip-flop ends RUN; ARM no longer waits for it.
     - ``vout_mean_mismatch_cold``, 24 samples, outside CI (``make sweeps``)
     - Met: 24 samples from 1.198 to 1.217 V (``doc/sweeps_runs.md``, 2026-12-27).
   * - H2
     - Documents called the ripple met, but with the drawn pump in the macro it fails 60 mV at fast_hot 0.8 V.
     - Medium
     - Documents say so.
     - None: macro benches run the pump schematic.
     - Open (pump_layout_in_macro).

2. Sources
----------

Findings R1 to R6 and B1 to B4 come from the review of the plan, C1 to C3 from a second review of the
plan, D1 to D10 from the review of the first whole circuit, and E1 to E5 from the review of the revised
plan; F1 was found while running the variants of doc/failures.md 2.4, G1 to G5 come from the review of the circuit over corners, H1 from mismatch runs at slow_cold, and H2 from a run of the macro on the drawn pump outside the project's benches. Results are schematic figures from the ``signoff run signoff/sunlift.toml`` of 2026-12-27
recorded in the README, with mismatch where a row has samples, and from ``make sweeps`` for the row
vout_mean_mismatch_cold.
