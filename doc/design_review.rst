Sunlift design review
=====================

1. Findings
-----------

The plan was reviewed before design work by working concrete cases through it. The table below keeps
each fault that held, its severity, the fix, and the run that covers it. The runs named are rows of
``signoff/sunlift.toml``; their results at typical are in ``docs/review.md``.

.. list-table::
   :header-rows: 1

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering run
   * - R1
     - A fixed decision delay in the vin domain stops tracking the comparator, which runs from vout;
       at 0.8 V every decision is late and vout runs open.
     - High
     - Self-timed control: a result line ends the decision; none by the next edge counts as run.
     - ``clkgen_timing`` (early, late, absent), ``regulation`` ripple at fast_hot
   * - R2
     - Kickback through the 100 kOhm reference source shifts vref by tens of mV.
     - High
     - 2 pF MIM on vref inside the comparator.
     - ``comp_kickback``
   * - R3
     - No single node can bias the deep n-well of both stages in every mode.
     - High
     - One tub a stage, on a max selector of the stage's rails.
     - ``pump_strength`` junction figures
   * - R4
     - pd-driven well returns cannot work above vin.
     - Medium
     - Parked phases return the wells; pd-driven returns only on vin or vss.
     - ``powerdown`` at fast_hot
   * - R5
     - A decision latched in the vout domain can hold the pump off during start-up.
     - High
     - No decision state in the vout domain; hi cannot assert below about 1.0 V.
     - ``comp_supply``, ``wake``
   * - R6
     - A ratioed vin-to-vout shifter burns the idle budget.
     - Medium
     - cmp and cmpb shifted by cross-coupled pairs with no static path.
     - ``comp_supply`` quiescent currents, ``idle``
   * - B1
     - The wake-up budget left out the 5 uA load.
     - High
     - Pump floor of 10 uA at 1.15 V, mean 13 uA over 0 to 1.18 V, at slow_cold 0.6 V.
     - ``pump_strength`` at slow_cold, ``wake``
   * - B2
     - clkgen timing and its power-down leakage could not both hold.
     - High
     - lvt logic behind a pd-gated header; plate drivers with forward body bias.
     - ``clkgen_timing``, ``powerdown`` at fast_hot
   * - B3
     - A decision on every edge costs more than the idle limit allows.
     - Medium
     - Idle rate of one decision in four edges after 16 holds.
     - ``idle``
   * - B4
     - The CI time budget was spent before any block bench.
     - Medium
     - Whole-macro runs of at most 1.5 min, windows ending at settling plus 20 us.
     - the CI run and its timing table
   * - C1
     - A decision that finishes just after the next clock edge toggles the pump twice: once at the
       edge as a timeout, once more on the late result, which can stall start-up.
     - High
     - On a timeout the phases toggle once, cmp returns low, and the next decision opens only after
       both result lines have been seen low; a late result finds no open decision.
     - ``clkgen_timing`` segments with the result 260 ns late and swept from 200 to 300 ns
   * - C2
     - done arrives from the StrongARM before hi has passed its latch and shifter, so clkgen can
       latch the wrong decision.
     - High
     - Two result lines, hi and lo, both low in reset; clkgen acts on whichever rises.
     - ``comp_timing`` (wrong line), ``comp_supply`` error counts
   * - C3
     - With a 35 % clock duty at ss 0 C a decision opened on one edge is unfinished at the next and
       counts as run, forcing the pump on.
     - High
     - clk duty is specified as 35 to 65 %; the edge-to-decision time plus the decision time must
       stay below the shortest half period (175 ns).
     - ``regulation_duty35`` and ``regulation_duty65`` at slow_cold (rows function_duty35 and
       function_duty65)
