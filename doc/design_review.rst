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
     - row model_agreement (model bench, 0.12 mV at tt); the pnp block
       run in ``model/decks/pnp.sp``
   * - 3
     - CI steers toward the wrong ratio for silicon. With the kit's
       resistor coefficient present the flat point is 1.199 V, so the
       ngspice optimum of 1.221 V would read about 52 ppm/C in silicon.
     - serious
     - The model restores the kit's tc1 and tc2 and prints the silicon
       estimate beside the ngspice figure. The README states that the CI
       figure lacks the resistor coefficient.
     - model bench figure tc_silicon_ppm at every corner; README results
       table and datasheet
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
     - logic bench case with the clock stopped after ``en`` falls (row
       logic_bench); planted fault seq_en_sync_clear
   * - 6
     - ``ready`` and the clamp on ``vref`` fall on the same edge, so a
       regulator that holds its reference on ``ready`` falling could
       sample a collapsing value (12 mV lost in 12 ns at 10 pF).
     - minor
     - Timing contract: the reference is valid from ``ready`` rising
       until ``en`` falls, and the system holds its reference before it
       lowers ``en``.
     - datasheet timing table; logic bench check that ``pd_n`` and
       ``ready`` fall in the same time step as ``en``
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

Review of the first cut
=======================

The first cut was read as at a design review: netlists, benches, the
pending list and the waveforms of its signoff run, then transients
outside CI across the corners. Wake-ups after short and long sleeps,
brown-outs and the loop and TC at the crossings held. Two faults were
found.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - A supply step passes to the output, amplified. Enabled at tt with
       1 pF, a step from 1.62 to 1.98 V in 1 us lifted ``vref`` by 578
       mV and the step back pulled it down by 484 mV. A 100 mV step in 1
       us moved it by about 200 mV and the full step over 10 us by 160
       mV. The Miller-compensated second stage held ``g`` against
       ``vss`` at high frequency, so the step landed on the source-gate
       voltage of M3a and M3b.
     - serious
     - The second stage now drives a PMOS diode that is the gate line,
       so ``g`` follows ``vdd`` at every frequency, and the dominant-pole
       capacitor sits on ``db`` against ``vss``. Worst figures over the
       three corners and both loads: 5.7 mV (10 us edges), 22.0 mV (1 us
       edges), 6.6 mV (100 mV in 1 us).
     - bench line, rows line_step, line_step_fast and line_step_small
       (binding, every corner, 1 and 10 pF)
   * - 11
     - The output overshoots on a supply ramp from 0 V, by 48 mV at
       ss_cold in a 1 ms ramp with 10 pF and by 100 mV or more on fast
       ramps with 1 pF at the hot corner, because ``g`` lagged the
       supply.
     - serious
     - The change of finding 10. The start-up bench now runs ramps of
       10 us, 100 us and 1 ms with 1 and 10 pF and prints the overshoot.
       It is 0.2 mV at ss_cold in the 1 ms ramp, and under 21 mV
       everywhere except the 10 us ramp at ff_hot with 1 pF (203 mV,
       finding 15).
     - startup.overshoot_mv, stretch row startup_overshoot, listed in
       signoff/pending while missed

Review of the plan for the supply repair and the drawn core
===========================================================

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - The obvious repairs of finding 10 each break a locked row. A
       capacitor from ``g`` to ``vdd`` would have to be 29 pF or more to
       act below the 122 kHz crossover, which puts the output pole below
       it. A filter on the gates of M3 needs 25 us or more and then takes
       about 150 us to settle after power-down. A resistive or diode load
       to ``vdd`` leaves a common-source stage a gain under one. A PMOS
       common-source stage puts ``db`` a source-gate voltage below
       ``vdd``, away from ``da``, which costs DC rejection and an offset
       that moves with temperature.
     - serious
     - The chosen route (a transconductor into the gate-line diode)
       keeps a voltage gain near 3 in the second stage but closes the
       loop through the core's transimpedance, and keeps ``db`` at
       ``da`` by ratio. It was budgeted against tc_box, psrr_dc, loop_pm,
       wake_time and the current before simulation (design notes,
       "Supply steps and the second stage"), and reviewed again below.
     - line bench; every locked row at every corner
   * - 13
     - Rows held only as stretch rows let a later change bring the jump
       back while CI passes.
     - serious
     - The line rows became binding once met. The start-up overshoot row
       stays stretch while missed and is listed in signoff/pending.
     - rows line_step, line_step_fast, line_step_small; startup_overshoot
   * - 14
     - The drawn cells' rows can't see a placement error, because
       extraction adds only capacitance and ngspice's mismatch has no
       gradient. Q1 in a corner or the pair in AABB order passes DRC,
       LVS and the vref row.
     - serious
     - A test of the written GDS traces each unit to its port and checks
       the centroids of Q2 and Q3 against Q1, R1 against R2 and the
       pair's two sides, with cases of a known answer and of a swapped
       unit. The planted layout fault moves Q1 one pitch.
     - tests/test_layout.py; fault pnp_q1_off_centre
   * - 15
     - The overshoot has a second cause besides the supply path: the
       start-up hand-over, seen as 28 to 32 mV at a flat supply with 1 pF
       in the first cut's wake-up.
     - minor
     - The kick is now below the diode's own current at every corner.
       A third cause remains at ff_hot: the pair sees a spurious
       difference between ``a`` and ``b`` as the tail charges at wake,
       and the first stage winds ``db`` up before the core carries
       current (design notes, "Start-up after the change").
     - startup and wake overshoot figures in the design notes
   * - 16
     - ``signoff sim --at`` reaches only supply, temperature and
       parameters, and a corner added to the configuration would run
       every row in CI, so the crossings of the ranges can't be run
       from it.
     - minor
     - The crossings run from a configuration of their own,
       ``crossings/topal.toml``, by ``make crossings``.
     - make crossings, recorded in the design notes

Review of the changed second stage
==================================

The change for findings 10 and 11 (a transconductor into the gate-line
diode, the dominant-pole capacitor on ``db`` against ``vss``, and the kick
kept below the diode's current) was reviewed by a reviewer who had no
part in it and read only the specification and the changed plan. The
reviewer worked the cases by hand and with small ngspice runs of single
devices, assuming sizes where the plan gave none. Each finding is below
with what the simulation of the macro then showed.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - The wake-up at ss_cold misses 80 us. ``db`` starts at ``vss``
       and rises only on the pair's differential current, which is small
       while the kick holds the core at about 70 % of its current (about
       20 nA into 3.4 pF, some 50 us to reach the transconductor's
       threshold). The plan's 9 us assumed the whole tail.
     - serious
     - Confirmed in part. With the vref-sensed bias kick removed the
       wake-up at ss_cold with 10 pF took 70.1 us. The kept design lifts
       the tail while ``vref`` is low with a weak bias kick (twenty long
       nfets on ``pbias``), and wakes in 54.6 us there.
     - row wake_time at every corner, 1 and 10 pF; make crossings
   * - 18
     - The kick hand-over may chatter. The kick alone lifts ``vref`` to
       about 1.09 V at ss_cold, so the threshold detector, which has no
       hysteresis, could switch the kick off before the transconductor
       carries current and then on again.
     - serious
     - Not seen in simulation. In every wake run at the three corners
       with 1 and 10 pF the sense node falls exactly once, and the worst
       dip after the hand-over is from 0.85 to 0.81 V at ss_cold with 1
       pF. No hysteresis was added. A count of start-up transitions is
       not printed by any bench yet.
     - wake waveforms read at the three corners (design notes); the
       crossings
   * - 19
     - The kick is not the same at every corner. A stack sized for 0.24
       uA at tt gives 0.155 uA at ss_cold, 0.31 uA at ff_hot and 0.53 uA
       at ff, -40 C and 1.98 V, where the diode's current is only 0.34
       to 0.46 uA, so there the kick exceeds it.
     - serious
     - The operating point of the start-up alone with ``g`` at 0.5 V
       gives 0.24 uA at tt, ss_cold and ff_hot. The fast, cold,
       high-supply crossing is run by make crossings.
     - make crossings (ff, 1.98 V, -40 C)
   * - 20
     - A 1 us full supply edge moves ``vref`` by more than 1 %: the
       transconductor's drain is ``g``, which moves with ``vdd``, and its
       output conductance (45 to 48 nS) and the capacitance of ``g`` to
       ``vss`` give 15 to 20 mV at 1 pF.
     - serious
     - The simulation gives 21.2 to 22.0 mV at 1 pF. The aim for the
       full step with 1 us edges is 5 % (60 mV), and the 1 % aim applies
       to the 100 mV step, which gives 6.6 mV at worst. No cascode was
       added.
     - rows line_step_fast and line_step_small (binding)
   * - 21
     - DC supply rejection falls to about 27 dB at ff, 85 C and 1.62 V,
       where M3a and M3b keep only 0.41 V against a saturation voltage of
       0.31 V.
     - minor
     - Stretch row. Wider branch sources would lower their saturation
       voltage at the cost of gate-line capacitance, and were not tried.
     - psrr at the crossings; stretch row psrr_dc
   * - 22
     - The start-up bench ran a single 1 ms ramp with 10 pF and could
       not hold the overshoot that the plan relies on.
     - minor
     - The bench now runs ramps of 10 us, 100 us and 1 ms with 1 and 10
       pF and prints overshoot_mv. It prints no settling time or count
       of transitions.
     - startup.overshoot_mv, row startup_overshoot

The reviewer recomputed with no fault found: the current (2.95 uA at tt,
about 4.2 uA at ff_hot), the headroom of the transconductor (0.29 V
against 0.06 V at ss_cold) and of M3 (0.41 V against 0.18 V), the loop
gain (about 42 dB with a transconductor gm of 10.9 uS), the phase margin
(57 to 68 degrees, with the mirror's pole-zero pair costing 6 to 8), the
temperature coefficient (``db`` rests 11 to 12 mV from ``da`` over
temperature, well under 1 ppm/C), the 10 us edge and the power-down
state.

Review of the landed design
===========================

The landed design (every locked row met at the three corners with the
core drawn, all four configurations SIGNOFF PASS at commit 22373e4) was
read again as at a design review, and then run outside CI between the
corners with the drawn core extracted: wakes by ``en``, supply ramps and
supply levels at the three processes, both ends of the temperature range
and both ends of the supply range, some with 20 mismatch samples. Supply
steps with 1 us edges, brown-outs to 1.0 and 0.3 V, re-enables after 300
ns, 5 us and 1 ms and start-up under mismatch all held. The findings
continue the numbering above. A review of the plan for the output trim
followed (findings 28 to 37), and the three of its findings that bear on
this change (28, 32 and 36) are listed here too. The rest belong to the
trim.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 23
     - A wake at a flat supply overshoots and then nearly collapses where
       the gate-line kick is strongest. At ff, -40 C and 1.98 V with 1 pF
       ``vref`` rises to about 1.32 V, falls to about 0.75 V, sits there
       for about 20 us and settles 31 to 38 us after ``en`` (90 to 142 mV
       over final in 20 mismatch samples). Finding 19 foresaw the cause,
       a kick of 0.53 uA against a diode current of 0.34 to 0.46 uA, but
       no bench printed the overshoot or the dip, so the crossings passed
       it. The new short wake bench reads a dip of 428 to 443 mV at
       1.98 V and -40 C at all three processes, and 38 to 77 mV at 85 C.
     - serious
     - The gate-line kick is two copies of the bias diode (0.2 uA),
       switched by ``x`` and by the bias-alive sense ``bz``, a fixed 40 to 50
       % of the diode current at every corner, so the loop never winds
       down. The bias kick on ``pbias`` is replaced by one bias unit into
       the tail. Worst dip 1.29 mV, worst overshoot 24.45 mV (ff, 1.62 V,
       85 C, 1 pF) in signoff run at commit 24712d2. The waveform at ff,
       -40 C, 1.98 V with 1 pF is read in the design notes.
     - rows wake_overshoot and wake_dip (bench wake_pd, supply, temperature
       and load swept at each corner); planted fault kick_unbounded,
       replaced by preset_on_bz with the preset (finding 46)
   * - 24
     - Fast supply ramps overshoot between the corners: a 10 us ramp with
       1 pF gave 85 mV at ff, -40 C and 1.98 V (64 to 115 mV with
       mismatch) and 60 mV at fs, 85 C and 1.62 V, while the stretch row
       at the three corners read 44.8 mV. The swept start-up bench reads
       48.3 mV at ff, 1.62 V and 85 C with the 10 us ramp.
     - serious
     - The same kick, with the amplifier of finding 27. Worst
       overshoot 22.4 mV (ff, 1.98 V, 85 C, 100 us ramp, 1 pF), 15.4 mV on
       the 1 ms ramp (signoff run at commit 24712d2).
     - row startup_overshoot with supply and temperature swept;
       startup_overshoot_slow for the 1 ms ramp
   * - 25
     - The settled output moves with the supply at hot: 11.6 mV/V at fs
       and 85 C, 9.6 at ff and 6.5 at ss (up to 4.2 mV between 1.62 and
       1.98 V), against 2.3 to 2.8 mV/V at -40 C. psrr_dc, taken at each
       corner's own supply, reads 53 dB at ff_hot (1.98 V) and can't see
       it. M3a and M3b sit near the edge of saturation at 1.62 V and 85 C
       (finding 21).
     - serious
     - 972 kOhm between M1 and ``a`` and between M2 and ``b`` put M1
       and M2 at M3's source-drain voltage (7 mV more), and a drive limit
       on the second stage keeps ``db`` from winding up in a supply ramp.
       line_dc 0.26 to 0.60 mV, psrr_dc 56.6 to 63.1 dB, tc_box at
       ss_cold 41.1 ppm/C from 50.0 (signoff run at commit 24712d2).
     - row line_dc (dc_shift_mv of the line bench at -40 and 85 C at each
       corner); psrr_dc
   * - 26
     - The two set-up commands of the README did not set up: ``make test``
       and ``make sim`` used whatever ``python3`` was on the path, and
       ``.ci/run`` installed numpy, scipy, matplotlib and pytest with
       ``pip``, which an externally managed Python refuses (PEP 668).
     - minor
     - ``make`` creates ``build/venv`` from ``requirements.txt`` and runs
       the tests, benches and plots from it, with its ``bin`` first on the
       path so signoff's bench scripts use it too. ``.ci/run`` calls
       ``make test`` and ``make signoff``.
     - ``.ci/run`` in a fresh clone with an empty HOME (the run of the final commit)
   * - 27
     - The untrimmed spread and the noise share a cause, and a trim that
       scales R2 multiplies it. The NMOS mirror gives 66 % of the noise at
       1 Hz and, with the pair, most of the 11.8 mV sigma. Such a trim
       turns a constant error E into a slope of E / 300 K: 33 ppm/C for a
       12 mV correction.
     - serious
     - The mirror has four times the area on four times the tail
       current, with Cc four times larger, so its share of the noise
       falls: 42.9 uV at worst from 63.5. The pair gives most of the
       offset, so vref_spread moves only from 10.7 to 10.2 mV sigma. The
       trim's TC budget is left to the trim.
     - row vref_spread (sigma printed in the README); stretch row noise;
       the model's yield before and after trim (row trim_tc_yield)
   * - 28
     - A trim to 1.200 V would break tc_box (K from 8.7 to 8.45, about 63
       ppm/C at tt and 78 at ss_cold in ngspice), and even a trim to the
       nominal leaves -c / 300 K of slope for a constant error c. Four
       times the mirror area halves the offset but puts a pole near 110
       kHz on the 107 kHz crossover, about 15 degrees of margin lost.
     - serious
     - The trim target is the code-0000 nominal. The mirror change was
       budgeted against loop_pm before it was built: the tail and Cc were raised with the mirror, so the crossover
       (65 to 116 kHz) and the mirror's pole (near 340 kHz at tt) stay
       apart, and loop_pm is 61.8 deg at worst.
     - rows loop_pm and loop_pm_code; the model's trimmed TC (row
       trim_tc_yield); the transistor sweep of trimmed parts (``make
       trim-tc``, not in CI; its table is in the design notes)
   * - 32
     - A tap at the top of R2 or a cascode on M3 competes for the 0.41 V
       that M3a and M3b have at 1.62 V. M3 needs about 0.29 V at 85 C, a
       cascode about 0.49 V in all.
     - serious
     - The headroom repair takes the drain-level route and adds nothing
       above ``vref``: M1 and M2's drains are brought to M3's level instead (finding
       25), and the trim must keep that match (finding 39).
     - row line_dc; tc_box at ss_cold
   * - 36
     - The design notes said one unit of R2 moves VREF by about 2.8 mV.
       It is 2/20 of 55.9 mV, 5.6 mV, and a trim code computed from the
       old figure would be doubled.
     - minor
     - Corrected in the design notes.
     - the trim bench's steps (rows trim_step_min and trim_step_max)

Review of the change for findings 23 to 27
==========================================

One fresh reviewer read the specification and the changed plan (the
kick copied from the bias, the drain resistors with the drive limit, and
the mirror, tail and Cc raised four times) and worked the cases by hand
and with small decks of the kit's models. The table gives each finding
with what the simulation of the macro then showed.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix, or what the simulation showed
     - Covered by
   * - 38
     - The drain resistors hold only if the 0.35 um stripe tracks R2's
       1.41 um units. With the kit's separate res_xhigh_po_0p35 model a
       stripe reads 94.9 kOhm (759 kOhm for eight), which would put the
       drains of M1 and M2 112 mV below ``vref``, and the stripe moves
       7.7 % at the resistor corners against R2's 15 %, for a line shift
       of 1.5 to 2.1 mV at 85 C.
     - serious
     - Not reproduced with the models that signoff loads
       (``libs.tech/combined``), where ``res_xhigh_po_0p35`` is the generic
       res_xhigh_po at w = 0.35 um (121.5 kOhm a stripe). The operating
       point puts the drains 6.5, 4.6 and 7.3 mV below ``vref`` at tt,
       ss_cold (high resistance) and ff_hot (low resistance), and line_dc
       holds at every corner. A systematic width bias of the narrow
       stripe remains a silicon risk, recorded in the design notes, and
       building the resistors from R2's own unit removes it at about 6000
       um2.
     - row line_dc; operating point of the psrr deck at the three corners
   * - 39
     - The 4-bit trim moves ``vref`` while the drains of M1 and M2 stay,
       so their match is lost: at 85 C a trim of +60 mV gives a line
       shift of +3.7 mV at tt and +3.95 mV at ff, and any part that needs
       40 mV or more fails line_dc once trimmed.
     - serious, once the trim is built
     - The trim must move the drain resistors with R2 (matching units
       switched alike) or keep its range inside what line_dc allows. It
       is budgeted with the trim.
     - line_dc at the extreme trim codes, when the trim is built
   * - 40
     - The plan's resistor coefficient (-2.47e-3/K) does not match a
       1.41 um unit in the kit's ``libs.tech/ngspice`` models, where the
       instance's tc1 of -1.47e-3 applies, and a flat unit would hide a
       slope of about 30 ppm/C.
     - serious until checked
     - In the models that signoff loads the unit reads the same
       resistance at -40, 27 and 85 C (field note), so the benches see no
       resistor coefficient. The model bench restores the kit's body
       coefficient and reports the silicon estimate beside the ngspice
       figure. This bears on the whole design, not on the change.
     - model bench, silicon estimate
   * - 41
     - The mirror alone can't meet the noise row: with its share cut by
       four the band keeps about 44 uV, and the rest already holds 36 uV.
     - minor (stretch row)
     - Confirmed: 43 uV at tt. The branch sources would have to change,
       which costs the output branch's headroom. The row stays open.
     - stretch row noise
   * - 42
     - The drive limit's replica carries 0.19 to 0.25 of the
       transconductor, not 0.27, so the limit trips at 1.45 to 1.68 times
       the diode current.
     - minor
     - The design notes give the ratio as found. The limit idles when
       settled at every corner (its node within 0.1 to 0.2 V of ``vdd``)
       and keeps the 1 ms ramp under the 25 mV row. The limit is now referred to
       the bias current (design notes, slow-ramp attempt 6), which trips
       at about 1.3 times the settled current at its worst crossing and
       brings the 1 ms ramp at ss, 1.98 V, 85 C from 25.4 to 14.3 mV.
     - startup_overshoot_slow
   * - 43
     - The 12.5 um wide mirror devices lie outside the width bins of the
       kit's binned nfet_01v8 models for L of 8 to 20 um.
     - minor
     - The models that signoff loads are the kit's continuous ones, which
       have no bins. No change.
     - every bench

Review of the landed transients repair
======================================

The transients repair (the kick copied from the bias, the drain
resistors with the drive limit, and the mirror, tail and Cc four times
larger; all four configurations SIGNOFF PASS at commit c68399e) was read
again as at a design review: the changed netlists, the benches, the
pending list and the design notes. A fresh clone then ran ``.ci/run``
with an empty HOME, and transients were run outside CI at the three
corners and six crossings of supply, temperature and process, with the
drawn core extracted and some with 20 mismatch samples. Wake and ramp
overshoot, dips, the settled line shift, the supply steps and brown-outs
to 1.0 and 0.3 V held at every one of them. The findings continue the
numbering above.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix, or what the simulation showed
     - Covered by
   * - 44
     - CI took 36 min 48 s in a fresh clone on 8 cores, against the
       30-minute aim and before the trim. The spec stage took 1241 s,
       mostly the start-up rows (97 transients, 40 of them the 1 ms
       ramps of startup_spread), and the faults stage 901 s, nearly all
       of it kick_unbounded, because a fault reruns its row's whole sweep
       and wake_overshoot is 24 transients of a circuit that then
       overshoots by half a volt. ngspice takes its largest step from the
       ``tran`` step, and the start-up deck ran 100 ns steps over 1.4 ms.
     - serious
     - The decks now step at what they measure, each checked at its worst
       points against the finer step (design notes, CI time): vref and power
       at 500 ns, wake and wake_pd at 50 ns with the wake run cut to 200 us,
       line at 100 ns, and the start-up at a thousandth of the ramp, at
       least 100 ns, with 250 us after it. The model bench steps its gate
       and amplifier grids at 5 mV and 20 uV and saves only what it writes.
       The kick is gone with finding 46, and the start-up fault that
       replaces kick_unbounded (preset_on_bz) is aimed at vref_typical, one
       run at tt. No sweep point, sample, corner or row was dropped.
       A fresh clone's ``.ci/run`` at commit 2c952cd took 22 min 10 s
       (spec stage 1262 s, faults stage 26 s).
     - the CI time of the landing run, by stage in the design notes
   * - 45
     - A re-enable after 300 ns of power-down at ss, 1.62 V, 85 C could
       not be simulated. The first-stage tail had no clamp and still sat
       at 0.31 V when ``pd_n`` rose. While the bias started it fell on,
       and through the pair's gate capacitance pulled ``a`` and ``b``,
       whose clamps had just released, to -0.1 V and lower 1.7 us after
       ``pd_n``. ngspice then stopped on ``m1_drain`` with the
       trapezoidal rule, Gear and a tighter reltol alike. The wake started
       from a state set by the length of the sleep.
     - serious
     - Every node that a wake starts from now has a clamp or hangs through a
       resistor from a clamped node. The tail is held at ``vss`` until
       ``bz`` shows that the bias runs, so the sources' first current goes
       into the clamp and not through the pair's gates into ``a`` and ``b``.
       ``da``, the mirror's stack nodes, the drive limit and the start-up's
       stack nodes are clamped too, and the clamps on ``db`` and ``vref``
       bring 12.8 pF and 10 pF to ``vss`` within 300 ns. Every node then
       sits within 5 mV of its long power-down level 300 ns after ``pd_n``
       falls, the wake after 300 ns, 5 us and 1 ms gives the same figures,
       and idd_pd at ff_hot moved from 0.121 to 0.142 nA (fresh-clone CI at
       commit 2c952cd, as the figures below unless named otherwise).
     - the reenable rows (settled value, time to 1 %, overshoot and dip
       after 300 ns and 5 us of power-down, at 1.62 and 1.98 V and -40 and
       85 C at each corner, 1 pF)
   * - 46
     - The worst wake overshoot met its row only at the nominal. At ff, 1.62
       V, 85 C with 1 pF, 20 fixed-seed mismatch samples gave 12.9 to 28.0
       mV (nominal 24.45 mV), seven of them over 25 mV.
     - serious
     - The gate-line kick and the tail boost are replaced by a preset of the
       first-stage output: while ``vref`` is below the trip, ``db``, ``da``
       and a replica of the transconductor are joined and fed by ten bias
       units, so the core comes up on the transconductor near its operating
       current and the loop takes over from its operating point. The worst
       nominal wake overshoot over the row's sweep is 11.8 mV, and 20
       samples at the same point give 11.3 to 12.3 mV. The wake at ss_cold
       with 10 pF takes 54.9 us instead of 71.2 us.
     - rows wake_overshoot and wake_overshoot_spread (20 samples at ff, 1.62
       V, 85 C, 1 pF); wake_time; planted fault preset_on_bz
   * - 47
     - The tc bench could judge a point that had not settled. Each
       temperature took its own 100 us transient operating point from zero,
       and the macro at ss_cold needs about 70 us to come within 1 %. With
       the resistor coefficient restored, the -40 C point at ss_cold read
       2.2 mV low (46.2 against 31.7 ppm/C settled), and the figure moved
       with ngspice's linear solver.
     - minor
     - Each point now has a 200 us wake of its own and then a 20 us run, the
       bench prints how far the output moved over the last 10 us of each
       point, and it prints no tc_ppm when any point moved more than 0.05
       mV. On the circuits before the preset the settled sweep read 36.22,
       41.12 and 30.22 ppm/C at tt, ss_cold and ff_hot, the same to 0.001
       ppm/C as the old bench, because the extremes of the curve lie near 5
       C and 85 C. The fresh-clone CI at commit 2c952cd reads 36.26, 41.13
       and 30.26 ppm/C, with no point moving more than 0.6 uV. The old -40 C
       point at ss_cold read 0.7 mV low. The model bench settles the macro's
       sweep the same way.
     - row tc_box
   * - 48
     - The design notes printed placeholders where five figures belong
       (the noise band, the spread, two silicon estimates and the yield).
     - minor
     - Filled from the named runs: the signoff run at commit 24712d2 and
       the model bench at commit e9962a3.
     - the design notes
   * - 49
     - The enabled current is 3.655 uA against a budget of about 3 uA
       (limit 6 uA), mostly the tail's step from 0.2 to 0.8 uA for noise.
     - minor
     - Budgeted against 3.7 uA: the clamps carry no current once the macro
       is on, and the preset's units and switches carry pA when settled, so
       idd_on stays at 3.655 uA. No current was given back.
     - row idd_on
   * - 54
     - The start-up hands over more than once. On the 10 and 100 us
       ramps at tt and ff_hot with 1 pF the output rises to about 0.85 V,
       falls back and is kicked again two or three times before the loop
       takes over, because the kick ended when ``vref`` crossed about
       0.8 V while ``db`` was still low.
     - minor
     - One hand-over: the preset holds ``db`` within a few millivolts of its
       operating point for 1 to 2 us before ``vref`` reaches the trip, so
       the kick's successor ends when the loop can already carry the core,
       and ``x`` falls once in every start-up and wake of the sweeps (57
       ramps, 24 wakes by ``pd_n`` a corner, six under the sequencer, 20
       samples).
     - startup_overshoot, the wake rows, ``plot_startup.png``

Review of the trim plan against the landed design
=================================================

A fresh reading of the trim plan against the landed circuits worked the
trim through them by hand and with small decks of the kit's models
(switch resistance and gate capacitance, the 1:8 pnp's dVBE, leakage at
ff and 85 C, supply coupling into a stand-in for the output branch). The
macro itself was not run, so the figures are estimates. The trim is not
built yet, and each finding names the rows that will cover it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 50
     - Supply steps reach ``vref`` through the gates of off trim
       switches. Segments switched at the ``vref`` end with switches of
       about 280 Ohm, their gates driven from ``vdd``, would add 5.6 to
       7.4 mV at code +7 to the 100 mV step in 1 us at ss_cold with 1 pF,
       on top of today's 6.7 mV: 12.3 to 14.1 mV against the 12 mV of
       line_step_small. The string lies outside the loop, so nothing
       corrects the charge.
     - serious
     - The switched segments of R2 sit at the ``e3`` end, where Q3's 22
       to 30 kOhm absorbs the coupled current, or the drivers run from a
       filtered rail.
     - rows line_step_small_code and line_dc_code (codes 0111 and 1000 at
       ff_hot, 85 C, 1 pF, where the codes move the figures most); the
       switched segments sit at the ``e3`` end
   * - 51
     - Positive codes raise the wake overshoot with R2's drop: about
       25.2 mV at +3 and 26.3 mV at +7 from 24.45 mV at 0000 (ff, 1.62 V,
       85 C, 1 pF). The ramp overshoot rises from 22.4 to about 24.1 mV
       at +7.
     - serious
     - The wake margin is set for code +7, so about 14 mV at code 0000
       (finding 46).
     - row wake_overshoot_code (code 0111 at ff, 1.62 V, 85 C, 1 pF);
       the start-up ramps at codes 0111 and 1000 were run by hand and are
       tabled in the design notes
   * - 52
     - Keeping the trim inside what line_dc allows gives about +9 mV of
       range, not +38 mV: 0.066 mV of settled shift per mV of R2 trim on
       top of 0.60 mV at ff_hot. Code +2 already fails line_dc.
     - serious
     - The drain resistors of M1 and M2 switch matching units with the
       same code bits, each segment twice R2's unit, so their offset from
       M3 holds at every code.
     - row line_dc_code (codes 0111 and 1000 at ff_hot, 85 C); the spread
       over mismatch at code 0111 is listed in ``signoff/pending``
   * - 53
     - The trim's own runs do not fit in CI: at 37 minutes before the
       trim, a 90-sample procedure with a settled TC per sample is about
       two CPU-hours, and the extra-code rows add more.
     - serious
     - The trim bench steps through the 16 codes in one transient per
       process, the procedure runs in one ngspice process a sample, the
       trimmed TC per sample comes from the model with a few transistor
       samples in a make target, and extra-code rows run only where they
       bite. CI is first brought back to 22 min 10 s (finding 44).
     - the CI time of the landing run; rows trim_step_min, trim_step_max,
       trim_range_low, trim_range_high (one transient a process), trim_error
       and trim_error_corners (one ngspice process a sample), the model's
       trim_tc_yield; the transistor sweep of trimmed parts (``make
       trim-tc``, not in CI; its table is in the design notes)
   * - 55
     - Restored-TC figures omit the bias resistor's coefficient; a supply
       dropout to 0 V with ``pd_n`` high can leave ``vref`` low.
     - serious
     - Figures qualified "core resistors only"; the system lowers ``en``
       after any supply interruption.
     - datasheet; design notes, failures
