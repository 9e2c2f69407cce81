Design review of the architecture
=================================

The plan was reviewed before any circuit was drawn, by working concrete
cases through it at the worst corner: headroom, range, stability and
start-up with real loads, the sequencer's mode changes, and the budgets.
Each fault found is listed below with its failing case, how serious it
is, the change made to the plan, and the row or run that covers it. The
limits in ``signoff/topal.limits.toml`` already carry these changes.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - ngspice drops the temperature coefficient of res_xhigh_po, so the
       simulated core current is purely PTAT and the flattest output sits
       near 1.221 V. A ratio K chosen for 1.200 V gave 60 to 70 ppm/C at
       the three corners, and a typical window of 1.188 to 1.212 V was
       narrower than one unit of R2.
     - serious
     - Typical window of 1.2 V plus or minus 2 %. VREF is aimed between
       1.205 and 1.218 V, where the worse of the ngspice TC and the
       silicon estimate is lowest. R1 has 20 units or more, so one unit
       of R2 moves VREF by less than 6 mV.
     - rows vref_typical and tc_box at every corner; the first tc sweep
       at three corners in the design notes
   * - 2
     - A model built on NF VT ln(8) misses the high-injection,
       emitter-resistance and NF temperature terms of the kit's pnp,
       which move dVBE by up to 0.6 mV (1.6 to 5.3 mV at the output
       over temperature, against 2 mV).
     - serious
     - The model takes VBE3(T) and dVBE(T) from block runs of the pnp
       units at their own branch currents.
     - row model_agreement (the model is not built yet, see
       signoff/pending)
   * - 3
     - CI steers toward the wrong ratio for silicon. With the kit's
       resistor coefficient present the flat point is 1.199 V, so the
       ngspice optimum of 1.221 V would read about 52 ppm/C in silicon.
     - serious
     - The model restores the kit's tc1 and tc2 and prints the silicon
       estimate beside the ngspice figure. The README states that the CI
       figure lacks the resistor coefficient.
     - model bench (pending); README results table
   * - 4
     - The gate line carries about 3 pF from four long PMOS sources, so
       a 0.3 uA second stage put its pole near 0.4 MHz and gave 34 to 39
       degrees at tt and ff_hot.
     - serious
     - Second stage at 1 uA, gate line budgeted at 3 pF, Cc of 1 to 2 pF
       with a nulling resistor. The total budget rises to 3.45 uA.
     - row loop_pm at every corner with 1 and 10 pF
   * - 5
     - If the system stops the clock right after lowering ``en``, a fully
       synchronous sequencer never sees it and the macro stays on through
       the whole sleep.
     - serious
     - A low ``en`` clears the synchroniser, the counter, ``pd_n`` and
       ``ready`` asynchronously. Only the rising edge is synchronised.
     - logic bench case with the clock stopped after ``en`` falls
       (pending)
   * - 6
     - ``ready`` and the clamp on ``vref`` fall on the same edge, so a
       regulator that holds its reference on ``ready`` falling could
       sample a collapsing value (12 mV lost in 12 ns at 10 pF).
     - minor
     - Timing contract: the reference is valid from ``ready`` rising
       until ``en`` falls, and the system holds its reference before it
       lowers ``en``.
     - datasheet timing table; logic bench check of the asynchronous
       fall (pending)
   * - 7
     - Judging the wake-up only against its own final value passes a
       macro that settles at a wrong level, for example with the bias
       stuck at zero or the start-up holding ``vref`` at its threshold.
     - serious
     - The wake bench prints its settled ``vref_v`` and the every-corner
       row holds it to 1.14 to 1.26 V.
     - row vref_corners on wake.vref_v
   * - 8
     - A pair sized only for headroom, a small mirror and 0.35 um
       resistor units give an output sigma near 17 mV against 20 mV.
     - minor
     - Pair of 240 um2 or more a side, mirror of 90 um2 or more, resistor
       units 1.41 um wide. The budget is 12 mV.
     - row vref_spread, 50 fixed-seed samples
   * - 9
     - The wake budget left out the slew of ``g`` from ``vdd`` (5.5 pC at
       ss_cold), and a start-up stronger than the second-stage load drags
       ``g`` to ground and drives ``vref`` toward the supply.
     - minor
     - The start-up pull-down is weaker than the second-stage load, and
       the slew of ``g`` is budgeted at 12 us at ss_cold.
     - row wake_time at ss_cold with 10 pF; the wake waveform read for
       overshoot

The supply current at each corner, the power-down leakage of the long
PMOS sources, the headroom at ss_cold, the pnp mismatch, the READY time
and the CI run time were recomputed as well, and no fault was found in
them.
