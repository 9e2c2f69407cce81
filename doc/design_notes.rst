Design notes
============

These notes follow the macro from its first cut at transistor level
through the repair of its supply path and the drawing of its core: how
each block was sized from its budget, what the simulation gave against
that budget, and every failure met on the way with its cause and fix.
Figures from before the core was drawn come from the schematic, later
ones from the drawn core extracted with every other block as schematic,
and each names the run that made it.

Core and output
---------------

The core runs at 0.5 uA a branch. With dVBE near 56 mV this needs R1 near
112 kOhm, which we build from 20 units of res_xhigh_po 1.41 um by 3.8 um
(5.63 kOhm each). The output ratio K = 2 R2 / R1 aims at 8.7, the point
where the worse of the ngspice curve and the silicon estimate is lowest
(see the design review, finding 1), so R2 is 87 units. One unit of R2 moves
VREF by about 2.8 mV. Q1 is one pnp_05v5 unit, Q2 eight and Q3 two, each a
separate instance. M1, M2, M3a and M3b are pfet_01v8 of 3 by 15 um, which
keeps their current mismatch near 0.6 % and their off leakage low.

.. list-table:: Output voltage (run: signoff run signoff/topal.toml at commit 356d71d, 2026-12-25, schematic)
   :header-rows: 1

   * - Corner
     - vref (enabled, settled)
     - after a supply ramp
     - after a wake-up, 1 and 10 pF
   * - tt
     - 1.2133 V
     - 1.2133 V
     - 1.2133 V
   * - ss_cold
     - not run (row at tt only)
     - 1.2118 V
     - 1.2118 V
   * - ff_hot
     - not run (row at tt only)
     - 1.2098 V
     - 1.2098 V

The typical output lies inside the 1.205 to 1.218 V aim. The 50-sample
mismatch run at tt gives a sigma of 12.1 mV (11.7 mV in the run at commit
c82ee97), close to the
12 mV root sum of squares of the plan and under the 20 mV that the
specification allows.

Temperature coefficient, first sweep
------------------------------------

The tc bench was run at all three corners with K = 8.7 (run: signoff run signoff/topal.toml at commit c82ee97, 2026-12-25, schematic). Note that ngspice drops the temperature coefficient
of res_xhigh_po, so these figures leave it out.

.. list-table::
   :header-rows: 1

   * - Corner
     - tc_ppm
     - VREF at -40 C
     - VREF at 85 C
   * - tt
     - 36.2
     - 1.2117 V
     - 1.2082 V
   * - ss_cold
     - 48.2
     - 1.2118 V
     - 1.2059 V
   * - ff_hot
     - 26.8
     - 1.2114 V
     - 1.2098 V

At every corner the output at 85 C lies below the output at -40 C, so the
peak of the curve sits a little left of the centre of the range. A larger K would
centre it in ngspice but move the silicon estimate away from its own flat
point, so we keep K = 8.7 until the model gives the silicon curve. All
three corners are under the 60 ppm/C limit. The run at commit 356d71d,
with a transient operating point at every point of the sweep, gives 36.2,
48.2 and 26.7 ppm/C at tt, ss_cold and ff_hot. The specification judges
tc_box on the extracted core. Until the core is drawn the row is judged on
the schematic, which signoff/pending records.

Amplifier
---------

The first stage is the lvt pair of ``topal_pair`` (two fingers a side, 50
nA a finger, weak inversion) on a 0.2 uA tail, with an NMOS mirror load of
4.5 by 20 um. A beta-multiplier at 0.1 uA a branch biases the tail. In
the first cut the second stage was an NMOS common-source device of 16 by
4 um on a 1 uA PMOS load, with Cc of 22 by 22 um on cap_mim_m3_1 (about
0.97 pF) and a nulling resistor. That stage let supply steps through to
the output and was replaced, as the next section explains. The loop,
current and rejection figures further down are those of the first cut
unless they say otherwise.

Supply steps and the second stage
---------------------------------

The output branch sits outside the loop, so its current follows the
source-gate voltage of M3a and M3b alone. In the first cut the Miller
capacitor made the second stage look like a diode to ``vss`` at high
frequency, so ``g`` stayed put while ``vdd`` moved and the whole step
landed on that source-gate voltage. The line bench (1.62 to 1.98 V and
back with 10 us and 1 us edges, then 100 mV in 1 us at 1.62 V) on the
first cut at tt with 1 pF gave 160 and 170 mV of deviation for the 10 us
edges, 578 and 484 mV for the 1 us edges and 196 and 178 mV for the 100
mV step (signoff sim line at tt on the first cut, commit 56e4df0).

We now feed the second stage's current into a PMOS diode, one unit of the
branch sources (3 by 15 um), and make the diode's gate the gate line. The
transconductor (NMOS 8 by 4 um at 0.5 uA) sets a current that does not
depend on ``vdd``, and the diode turns it into a source-gate voltage, so
``g`` follows ``vdd`` at DC and at every frequency. The dominant-pole
capacitor moves to ``db`` and is referred to ``vss`` (40 by 40 um, about
3.2 pF), where only the transconductor's gate-drain overlap can couple a
supply step into it. The load devices, the Miller capacitor and its
nulling resistor are gone.

The budget, worked by hand before simulation:

- Current: the second stage drops from 1 uA to the diode's 0.5 uA, so the
  total at tt falls from 3.45 to 2.95 uA.
- Loop gain: the second stage's voltage gain is only gm(CS)/gm(diode),
  but the loop closes through the core, where a change of branch current
  moves ``b`` against ``a`` by that current times R1. The loop gain is
  A1 gm(CS) R1 = 108 x 13 uS x 112.6 kOhm, about 160 (44 dB).
- Crossover and margin: gm1 gm(CS) R1 / (2 pi Cc) is about 110 to 150
  kHz with 3.2 pF. The gate-line pole is gm(diode)/C(g) = 3.5 uS over
  about 1.5 pF, near 0.38 MHz, and node ``b`` sits near 2 MHz, which
  leaves 60 to 70 degrees.
- Supply step: the only charge a ramp must move on ``g`` is that of its
  capacitance to ``vss`` (about 40 fF of wiring, junction and overlap).
  At 36 mV/us (a full step in 10 us) that is about 1.5 nA against the
  diode's 0.5 uA, so the source-gate voltage moves by well under 1 mV and
  the output by a few millivolts. A 1 us edge is ten times faster, about
  20 mV.
- Temperature coefficient: the transconductor and the mirror both run on
  currents that follow temperature alike, so ``db`` tracks ``da`` and the
  44 dB of loop gain costs about 1 mV at the output over temperature,
  roughly +2 ppm/C against 11.8 ppm/C of margin at ss_cold.
- DC rejection: still set by the output resistance of M3a and M3b, which
  the loop can't correct, so psrr_dc should stay where it was.
- Wake-up: ``g`` no longer slews against the second-stage load, but
  ``db`` must slew from ``vss`` to about 0.55 V at 0.2 uA into 3.2 pF,
  about 9 us.

The first try used a 30 by 30 um capacitor (about 1.8 pF): 42.3 dB, 169
kHz and 50.7 degrees at tt with 1 pF, too little margin. At 40 by 40 um
the simulation gives the figures below (signoff sim on the schematic,
working tree committed as 88c2353).

.. list-table:: Second stage against its budget
   :header-rows: 1

   * - Figure
     - Budget
     - tt
     - ss_cold
     - ff_hot
   * - Supply current
     - 2.95 uA at tt
     - 2.935 uA
     - 2.000 uA
     - 4.119 uA
   * - Loop gain
     - 44 dB
     - 42.3 dB
     - 41.0 dB
     - 40.1 dB
   * - Crossover
     - 110 to 150 kHz
     - 107 kHz
     - 76 kHz
     - 142 kHz
   * - Phase margin, 1 and 10 pF
     - 60 to 70 deg
     - 64.3 deg
     - 69.7 deg
     - 59.5 deg
   * - tc_box
     - about +2 ppm/C
     - 38.0 ppm/C
     - 50.0 ppm/C
     - 28.6 ppm/C
   * - psrr_dc
     - unchanged
     - 50.4 dB
     - 44.1 dB
     - 53.3 dB
   * - Worst 10 us step, 1 and 10 pF
     - a few mV
     - 4.1 mV
     - 5.7 mV
     - 3.5 mV
   * - Worst 1 us step
     - about 20 mV
     - 21.5 mV
     - 22.0 mV
     - 21.2 mV
   * - Worst 100 mV step in 1 us
     -
     - 6.3 mV
     - 6.6 mV
     - 6.1 mV
   * - Wake-up, 10 pF
     - about 50 us
     - 35.8 us
     - 46.0 us
     - 28.1 us

The loop gain and the crossover fall short of the budget because the
transconductor runs at a gm/I near 20 per volt at 0.5 uA, not the 26 we
assumed, so gm(CS) is about 10 uS. The temperature coefficient rose by
1.8, 1.8 and 1.9 ppm/C at the three corners against the first cut (36.2,
48.2 and 26.7 ppm/C), as budgeted. The 10 us figures are mostly the static
line regulation (2.4 to 9.7 mV/V over 1.62 to 1.98 V), since the output
never leaves the 1 % band on those edges. The 1 us edges leave it for
2.5 to 3.5 us at 1 pF. The rejection at 100 kHz rose from 2.9 to 31.7 dB
at tt, while the DC figure stayed within 0.5 dB of the first cut, as
expected. All three line rows are met at every corner, so they are
binding rows of the project's own.

Loop
----

The loop bench breaks the loop between ``amp_out`` and ``g`` of
``topal_open`` with Tian's probe and two AC runs.

.. list-table:: Loop (run: signoff run signoff/topal.toml at commit 356d71d, 2026-12-25, schematic)
   :header-rows: 1

   * - Corner and load
     - Gain
     - Crossover
     - Phase margin
   * - tt, 1 pF
     - 79.8 dB
     - 122 kHz
     - 76.8 deg
   * - tt, 10 pF
     - 79.8 dB
     - 122 kHz
     - 76.8 deg
   * - ss_cold, 1 pF
     - 77.5 dB
     - 93 kHz
     - 79.6 deg
   * - ss_cold, 10 pF
     - 77.5 dB
     - 93 kHz
     - 79.6 deg
   * - ff_hot, 1 pF
     - 77.9 dB
     - 156 kHz
     - 73.9 deg
   * - ff_hot, 10 pF
     - 77.9 dB
     - 156 kHz
     - 73.9 deg

The margin does not depend on the load, as planned, since the load hangs
on the output branch outside the loop. The crossover is lower than the
200 to 350 kHz of the plan, for two reasons that the operating point at tt
shows. First, each pair finger has a gm of 1.02 uS at 50 nA, a gm/I of 20
per volt rather than the 28 per volt of ideal weak inversion, so the first
stage alone crosses at gm1 / (2 pi Cc) = 2.03 uS / (2 pi 0.97 pF), about
330 kHz. Second, the loop gain seen at ``g`` carries the core's own
feedback factor. A change of gate voltage moves both branch currents by
gm of M1 and M2 (3.47 uS each), and the difference between ``b`` and
``a`` is that current across R1 alone (112.6 kOhm), a factor of 0.39.
Together they predict 130 kHz, against the 122 kHz found. The DC gain
falls short of the 80 dB aim by under 2.5 dB for the same reason. The lower
crossover gives more phase margin (74 to 80 degrees against the 60 degree
target) at the cost of a slower loop. The wake-up still settles well
inside its limit, because the output's own settling is set by R2 and the
load, not by the loop.

At ss_cold with 1 pF the loop gain crosses 0 dB once, at 93 kHz, and its
phase passes -180 deg at 1.8 MHz, where the gain is -26 dB, so the gain
margin is 26 dB (the loop deck of the run at commit 356d71d, rerun to
write T).

Supply current
--------------

.. list-table:: Supply current against the budget (run: signoff run signoff/topal.toml at commit 356d71d, 2026-12-25, schematic; branch currents from an operating point at tt at commit c82ee97)
   :header-rows: 1

   * - Branch
     - Budget
     - Simulated
   * - Core branches a and b
     - 1.00 uA
     - 0.996 uA
   * - Output branch
     - 1.00 uA
     - 0.996 uA
   * - Amplifier bias, two branches
     - 0.20 uA
     - 0.20 uA
   * - First-stage tail
     - 0.20 uA
     - 0.20 uA
   * - Second stage
     - 1.00 uA
     - 1.007 uA
   * - Start-up after start
     - 0.05 uA at most
     - 0.042 uA
   * - Total at tt
     - 3.45 uA
     - 3.443 uA
   * - Total at ff_hot
     - about 4.5 uA
     - 4.78 uA
   * - Power-down at tt
     - not budgeted
     - 0.078 nA
   * - Power-down at ff_hot
     - 30 nA
     - 0.17 nA

In the operating point the four branch sources carry 0.498 uA each and sit
in saturation (0.587 V across them against 0.242 V of saturation voltage).
The pair fingers run at 50 nA each in weak inversion, the mirror nodes
``da`` and ``db`` sit at 0.565 and 0.547 V, and the gate line at 0.513 V.
The same operating point, solved again for the loop deck of the run at
commit 356d71d, puts every device of the signal path in saturation: the
pair with 0.49 V across each finger against 40 mV of saturation voltage,
the mirror, the second stage with 0.51 V against 61 mV, and the tail and
load copies with 0.75 and 1.29 V against 110 mV. The start-up's sense
devices and the two devices of its replica stack nearest ``vdd`` sit in
the linear region with the sense node at 21 mV, as intended. The kick
stacks carry under 15 fA and each power-down clamp under 0.1 pA.

Supply rejection
----------------

The stretch row psrr_dc asks for 50 dB at DC. The run gives 51.3 dB at
tt and 54.8 dB at ff_hot, and misses at ss_cold with 44.6 dB (run:
signoff run signoff/topal.toml at commit 356d71d, 2026-12-25, schematic).
In the same run the rejection at tt is 30.8 dB at 1 kHz and 2.9 dB at
100 kHz.
The supply reaches the output through the output conductance of M3a and
M3b. The loop holds the current of M1 and M2, and M3 shares their change
of source-drain voltage, so only the difference between their output
conductances reaches the output. That difference is large where M3 sits
near the edge of saturation: at 1.62 V it keeps 0.41 V across it against
a saturation voltage near 0.2 V at -40 C and 0.29 V at 85 C. Across R2
this predicts 47.3 dB at ss_cold against the 44.6 dB found, and 30.3 dB
at ss, 1.62 V and 85 C against 30.0 dB (corners at the crossings, below).
The new second stage leaves this unchanged (44.1 dB at ss_cold), because
the loop was never what limited it. Wider branch sources would lower the
saturation voltage of M3 at the cost of gate-line capacitance and loop
margin, and were not tried. The row gates nothing, and it stays in
signoff/pending with its figure.

.. list-table:: Attempts at psrr_dc (signoff sim psrr at the three corners, drawn core extracted, working tree after commit d5a0b94)
   :header-rows: 1

   * - Attempt
     - Change
     - psrr_dc at tt, ss_cold, ff_hot
     - Result
   * - 1
     - A res_xhigh_po_0p35 resistor of 133 um (about 2 R2) between the
       drain of M1 and ``a`` and between M2 and ``b``, so M1 and M2 sit at
       the source-drain voltage of M3 (within 2 mV at all three corners)
     - 62.9, 59.2, 61.6 dB (from 50.4, 44.1, 53.3)
     - Reverted. tc_box improved too (34.9, 40.1, 26.9 ppm/C), but M1
       and M2 now leave saturation at a higher supply than before. In a
       1 ms ramp the loop rails while they are starved, ``db`` winds up
       to 0.99 V, and the output overshoots by 120 mV at tt with both
       loads (46 mV at ff_hot, 25 mV at ss_cold).
   * - 2
     - The same with 66 um, half the shift
     - 45.2 dB at ss_cold
     - Reverted. The overshoot stays small (7.5 mV at tt in the 1 ms
       ramp), but the rejection gains only 1.1 dB, because it needs the
       source-drain voltages matched closely.

Start-up and wake-up
--------------------

The start-up senses ``vref`` with a long-channel inverter whose pull-up is
a replica of the branch current, and while ``vref`` is low it pulls ``g``
low through four long NMOS devices in series (0.7 uA at tt, under the 1
uA second-stage load) and kicks the amplifier bias. A second kick watches
the bias itself, described under the failures below. After start the
sense node sits near 21 mV and the whole start-up draws about 42 nA.

.. list-table:: Start-up and wake-up (run: signoff run signoff/topal.toml at commit 356d71d, 2026-12-25, schematic)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - wake_us, 1 pF
     - 13.4
     - 19.9
     - 9.6
     - 80
   * - wake_us, 10 pF
     - 33.9
     - 45.2
     - 26.3
     - 80
   * - ready_us, 1 and 10 pF
     - 97.5
     - 97.5
     - 97.5
     - 128
   * - ready_error_pct, worst load
     - 7.6e-5
     - 1.0e-4
     - 2.5e-5
     - 1
   * - Peak output in the supply ramp
     - 1.2214 V
     - 1.2599 V
     - 1.2164 V
     -

The wake measurement fails the run unless the output stays within 0.1 %
of its settled value over the last 50 us of the 300 us run. In the run
above the output moves at most 0.06 ppm in that window, in every run.

We read the output waveform of every wake run for overshoot. At 1 pF the
output overshoots its final value by 28 mV at tt (32 mV at ss_cold, 23 mV
at ff_hot) 8 to 17 us after ``en`` rises, while the loop settles
after the gate line's slew. wake_us runs to the last exit from the 1 %
band, so it includes this overshoot. At 10 pF R2 and the load filter it,
and the output never rises above its final value.

The plan gave the wake-up at ss_cold with 10 pF about 50 us, and the run
gives 45 us (47 us in the run at commit c82ee97; at tt the clamps on
``a`` and ``b`` alone moved the 10 pF figure from 34.7 to 33.9 us). During the 1 ms supply ramp at ss_cold the output overshoots
to 1.26 V, 48 mV above its final value, while the start-up kick and the
loop hand over. It settles to 1.2118 V well before the ramp ends. No row
bounds this peak, and we will look at it again with the start-up at the
corner crossings.

The loop and psrr benches solve their operating point with Newton's
method, then gmin and source stepping, and fall back to a transient
(``optran``) only if all three fail. At tt, ss_cold and ff_hot gmin
stepping reaches the started state (1.2133, 1.2118 and 1.2098 V), the
same as the settled output of the transient benches. The tc bench finds
the operating point of every point of its sweep by a 100 us transient,
for the reason given under the failures below. At ff_hot and -15 C that
transient gives 1.21324774 V and gmin stepping alone 1.21324772 V. Each
of the three benches prints no figures unless the output lies between
1.1 and 1.3 V (at every point of the tc sweep), so an operating point
with the core off, the amplifier railed or a false numerical solution
fails the run instead of giving a figure.

Layout matching check
---------------------

Extraction adds only capacitance and ngspice's mismatch has no gradient,
so a unit placed off its group's centroid passes DRC, LVS and the vref
row of each drawn cell (the design review, finding 14). We therefore check
the placement in the written GDS with ``layout/centroids.py``, which pytest
runs on ``build/gds/topal_pnp.gds``, ``topal_res.gds`` and
``topal_pair.gds`` after ``make``. It reads each cell with klayout.db,
flattens it and traces the nets from diffusion, tap and poly through licon,
li1 and the metals up to met4. Labels on li1 to met4 in the top cell name
the ports, and the labels inside the kit's pnp cell are ignored.

The units are found by their layers and sorted by what they reach:

* A pnp unit is diffusion inside the pnp marker (82/44). Its emitter's
  port decides the group, e1 for Q1, e2 for Q2, e3 for Q3 and vss for a
  dummy.
* A resistor unit is poly under the poly.res marker (66/13). The chains
  are walked in series from b to e2 (R1) and from vref to e3 (R2), and a
  unit with both heads on vss is a dummy.
* A pair finger is poly over diffusion. A gate on ina makes it an A finger
  and a gate on inb a B finger, and its diffusion must reach tail and da
  (A) or tail and db (B).

The check then compares Q2 and Q3 with Q1, R1 with R2, and A with B. Two
centroids match when they lie within 1% of the cell's unit pitch, the
smallest distance between two unit centres. For example, swapping two
neighbouring resistor units moves R1 against R2 by 6% of a pitch, and the
planted layout fault, which puts Q1 one place to the left, moves Q2 by
5.006 um from Q1. The check fails outright on a missing or unreadable file,
a missing port label, a unit that reaches no port, or a count other than
1, 8 and 2 (Q1, Q2, Q3), 20 and 87 (R1, R2) or two fingers a side.
``python3 layout/centroids.py build/gds/*.gds`` prints the same figures.

.. list-table:: Centroid offsets of the drawn core (layout/centroids.py on the GDS of make layout at commit bdcb8f6)
   :header-rows: 1

   * - Cell
     - Unit pitch
     - Tolerance
     - Offsets
   * - topal_pnp
     - 4.45 um
     - 44.5 nm
     - Q2 to Q1 0, Q3 to Q1 0
   * - topal_res
     - 1.89 um
     - 18.9 nm
     - R1 to R2 0
   * - topal_pair
     - 5.43 um
     - 54.3 nm
     - A to B 0

Every offset is zero apart from float rounding (under 1e-13 um), because
each group is placed symmetrically on the 5 nm grid.

Start-up after the change
-------------------------

The start-up's kick on ``g`` now pushes current into the diode, so the
branch sources carry the kick current on top of the transconductor's.
With the first cut's kick (0.7 uA at tt, more than the diode's own 0.5
uA) the amplifier drove ``db`` down to about 0.13 V while the kick ran,
because the core was over its current. When the kick ended at
``vref`` near 0.8 V, ``db`` had to slew back up through the 3.2 pF
before the transconductor carried current again, and for about 20 us the
core ran on nothing. The wake-up at ss_cold with 10 pF grew from 45.2 to
64.3 us (signoff sim wake at ss_cold on the working tree after commit
56e4df0, schematic).

.. list-table:: Attempts at the kick (wake bench waveforms, schematic)
   :header-rows: 1

   * - Attempt
     - Change
     - Result
   * - 1
     - Kick from two copies of the bias diode (0.2 uA nominal)
     - Worse. The vref-sensed bias kick pulls ``pbias`` down while it
       runs and overdrives ``nbias``, so this kick was several times
       its nominal current. At tt with 1 pF the output rose to 1.576 V
       and then fell to 0.66 V.
   * - 2 (kept)
     - Ten 0.5 by 20 um nfets in series on ``x``, about 0.24 uA at all
       three corners (operating point), below the diode's 0.34 to 0.71
       uA
     - Wake-up 35.8, 46.0 and 28.1 us at 10 pF and 14.5, 20.6 and 13.3
       us at 1 pF (tt, ss_cold, ff_hot). Overshoot at 1 pF 0.6 and
       11.8 mV at tt and ss_cold, but 182 mV at ff_hot.
   * - 3 (rejected)
     - Hold ``db`` at ``vss`` while ``x`` is high, so the amplifier
       can't wind up during the kick
     - A second stable state. At ff_hot the output settled at 0.808 V
       with ``x`` at 1.70 V and ``db`` at 38 mV, the kick alone carrying
       the core. Reverted.
   * - 4
     - Attempt 2 without the vref-sensed bias kick on ``pbias`` (the
       ``bz`` kick still starts the bias)
     - Overshoot at 1 pF 4.8, 0.8 and 1.9 mV (tt, ss_cold, ff_hot), but
       the wake-up at ss_cold with 10 pF took 70.1 us. Without the kick
       the tail stays at 0.2 uA, and with the core held at 70 % of its
       current by the gate-line kick the pair sees only 19 mV, so ``db``
       rose at 18 mV/us.
   * - 5
     - Attempt 2 with the bias kick as a stack of ten
     - Overshoot 66.8 mV at ff_hot with 1 pF, wake-up 49.6 us at
       ss_cold with 10 pF.
   * - 6 (kept)
     - Attempt 2 with the bias kick as a stack of twenty
     - Wake-up 41.3, 54.6 and 33.2 us at 10 pF and 22.0, 31.6 and 18.6
       us at 1 pF (tt, ss_cold, ff_hot). Overshoot at 1 pF 0, 0 and 3.5
       mV. The sense node ``x`` falls exactly once in every one of these
       runs.

The overshoot of attempt 2 at ff_hot has a cause beyond the kick. When
``pd_n`` rises the tail charges quickly, and the pair's gate capacitance
drags ``a`` and ``b`` up with it before the branch sources carry any
current. The two nodes don't rise alike (``b`` carries R1 and eight pnp
junctions), so at 23.5 us ``a`` read 0.46 V and ``b`` 0.42 V with ``g``
still at 1.56 V. The amplifier takes this as a core short of current and
drives ``db`` up. By the time the core responds ``db`` is at 0.60 V
against its 0.507 V operating point, and the transconductor drives the
diode at several times its current for about a microsecond. With 1 pF
the output follows. The start-up bench shows the same thing for the 10 us
ramp at ff_hot. The vref-sensed bias kick made it worse, because it
pulls ``pbias`` down and runs the tail at several times its 0.2 uA while
the kick lasts. Attempts 4 to 6 trade that boost against the wake-up
time.

.. list-table:: startup.overshoot_mv over ramps and loads with attempt 2 (signoff sim startup, schematic, working tree committed as 88c2353)
   :header-rows: 1

   * - Ramp and load
     - tt
     - ss_cold
     - ff_hot
   * - 10 us, 1 pF
     - 1.5
     - 0.0
     - 202.9
   * - 100 us, 1 pF
     - 20.9
     - 6.0
     - 1.5
   * - 1 ms, 1 pF
     - 1.9
     - 6.2
     - 0.2
   * - 10 us, 10 pF
     - 0.0
     - 0.0
     - 0.0
   * - 100 us, 10 pF
     - 0.0
     - 0.0
     - 0.5
   * - 1 ms, 10 pF
     - 1.3
     - 0.2
     - 0.1

The first cut overshot by 48 mV at ss_cold in the 1 ms ramp with 10 pF,
and attempt 2 by 0.2 mV. With attempt 6 every ramp and load stays under
3.3 mV except the 100 us ramp at ff_hot with 1 pF, which overshoots by
44.8 mV (signoff sim startup at the three corners, drawn core extracted,
working tree committed with attempt 6). The stretch row
startup_overshoot (25 mV) is therefore still missed there, and stays in
signoff/pending with its figure.

Corners at the crossings
------------------------

The locked corners pair the slow process with cold and low supply, and the
fast process with hot and high supply. ``crossings/topal.toml`` includes
the sign-off configuration and adds ten corners where the ranges cross the
other way, and ``make crossings`` runs the vref, power, loop, startup, psrr
and wake benches at each of them without mismatch samples. The tc bench
is a sweep of 26 transients, so it runs only at the four skewed and the two
passive corners. Each skewed corner is run at the least headroom (1.62 V,
-40 C) and at the most leakage (1.98 V, 85 C). The passive corners are
ff_hot and ss_cold with the resistors and capacitors moved the other way.
None of this runs in CI, because a corner in ``signoff/topal.toml`` would
run every row there.

We reran ``make crossings`` on the current design (the transconductor
into the gate-line diode and the kick of attempt 6, with the drawn core
extracted). It took about half an hour on five cores, because the start-up
bench now runs three ramps at two loads. Every locked row is met at every one of
the ten crossings. The tc sweep at ff_hot_rc_high, which latched in the
first cut's run below, now gives 37.7 ppm/C: that latch needed the first
cut's ten second-stage load devices on ``pbias``, which are gone.
psrr_dc misses at every
1.62 V crossing, for the reason given under "Supply rejection", and
startup_overshoot misses at three crossings with 1 pF, worst 37.9 mV at
ff, 1.98 V and -40 C with the 10 us ramp. That is the corner where the
gate-line kick is strongest against the diode's current (0.53 uA against
0.34 to 0.46 uA, by the estimate in the design review, finding 19).

.. list-table:: Crossings with the current second stage and start-up (make crossings at commit 88cfff5, drawn core extracted; pm_deg, wake_us and the overshoot are the worst over 1 and 10 pF and the three ramps)
   :header-rows: 1

   * - Corner
     - Process, supply, temp., res and cap
     - vref_v
     - idd_on_ua
     - idd_pd_na
     - pm_deg
     - wake_us
     - startup vref_v
     - overshoot_mv
     - psrr_dc_db
     - tc_ppm
   * - ss_cold_1v98
     - ss, 1.98 V, -40 C, typical
     - 1.2129
     - 2.32
     - 0.193
     - 66.3
     - 51.1
     - 1.2128
     - 2.8
     - 58.9
     - not run
   * - ss_hot_1v62
     - ss, 1.62 V, 85 C, typical
     - 1.2060
     - 3.48
     - 0.154
     - 62.3
     - 41.7
     - 1.2060
     - 34.1 (1p, 10u)
     - 30.0 (stretch, missed)
     - not run
   * - ff_hot_1v62
     - ff, 1.62 V, 85 C, typical
     - 1.2058
     - 3.48
     - 0.182
     - 63.4
     - 39.3
     - 1.2058
     - 16.5
     - 30.6 (stretch, missed)
     - not run
   * - ff_cold_1v98
     - ff, 1.98 V, -40 C, typical
     - 1.2117
     - 2.30
     - 0.181
     - 67.4
     - 53.4
     - 1.2117
     - 37.9 (1p, 10u)
     - 58.8
     - not run
   * - sf_cold_1v62
     - sf, 1.62 V, -40 C, typical
     - 1.2088
     - 2.28
     - 0.152
     - 67.7
     - 47.1
     - 1.2088
     - 13.7
     - 43.2 (stretch, missed)
     - 45.9
   * - sf_hot_1v98
     - sf, 1.98 V, 85 C, typical
     - 1.2063
     - 3.48
     - 0.241
     - 62.5
     - 39.0
     - 1.2063
     - 9.5
     - 55.0
     - 36.4
   * - fs_cold_1v62
     - fs, 1.62 V, -40 C, typical
     - 1.2127
     - 2.31
     - 0.156
     - 67.1
     - 46.3
     - 1.2127
     - 19.9
     - 43.5 (stretch, missed)
     - 26.4
   * - fs_hot_1v98
     - fs, 1.98 V, 85 C, typical
     - 1.2136
     - 3.53
     - 0.176
     - 63.2
     - 38.2
     - 1.2136
     - 29.0 (1p, 100u)
     - 50.5
     - 16.3
   * - ff_hot_rc_high
     - ff, 1.98 V, 85 C, high
     - 1.2077
     - 3.04
     - 0.215
     - 66.2
     - 43.2
     - 1.2077
     - 2.2
     - 54.5
     - 37.7
   * - ss_cold_rc_low
     - ss, 1.62 V, -40 C, low
     - 1.2120
     - 2.71
     - 0.160
     - 63.7
     - 41.9
     - 1.2120
     - 21.7
     - 41.8 (stretch, missed)
     - 47.3

The first cut's run, kept for comparison, follows.

The figures below come from ``make crossings`` at commit c7d5176
(2026-12-25, schematic), whose circuits and benches are those of commit
56e4df0. The run took 27 minutes on two cores. The circuits will change
after it, so the figures belong to that commit only and the target should
be rerun after every change to the core, the amplifier or the start-up.

.. list-table:: Crossings (make crossings at commit c7d5176, schematic; pm_deg and wake_us at 1 and 10 pF)
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temp.
     - Res, cap
     - vref_v
     - idd_on_ua
     - idd_pd_na
     - pm_deg
     - startup vref_v
     - startup peak
     - psrr_dc_db
     - wake_us
     - tc_ppm
   * - ss_cold_1v98
     - ss
     - 1.98 V
     - -40 C
     - typical
     - 1.2125
     - 2.80
     - 0.081
     - 78.2, 78.2
     - 1.2125
     - 1.2654
     - 61.5
     - 14.6, 37.0
     - not run
   * - ss_hot_1v62
     - ss
     - 1.62 V
     - 85 C
     - typical
     - 1.2062
     - 4.05
     - 0.120
     - 75.7, 75.8
     - 1.2062
     - 1.2126
     - 30.0 (stretch, missed)
     - 14.0, 33.2
     - not run
   * - ff_hot_1v62
     - ff
     - 1.62 V
     - 85 C
     - typical
     - 1.2061
     - 4.01
     - 0.150
     - 75.6, 75.7
     - 1.2061
     - 1.2128
     - 30.6 (stretch, missed)
     - 12.5, 31.8
     - not run
   * - ff_cold_1v98
     - ff
     - 1.98 V
     - -40 C
     - typical
     - 1.2114
     - 2.75
     - 0.078
     - 78.2, 78.2
     - 1.2114
     - 1.2507
     - 61.6
     - 14.0, 36.6
     - not run
   * - sf_cold_1v62
     - sf
     - 1.62 V
     - -40 C
     - typical
     - 1.2086
     - 2.70
     - 0.065
     - 78.2, 78.2
     - 1.2086
     - 1.2770
     - 43.6 (stretch, missed)
     - 16.4, 39.2
     - 44.3
   * - sf_hot_1v98
     - sf
     - 1.98 V
     - 85 C
     - typical
     - 1.2065
     - 4.04
     - 0.196
     - 75.8, 75.8
     - 1.2065
     - 1.2150
     - 56.3
     - 12.4, 31.4
     - 34.9
   * - fs_cold_1v62
     - fs
     - 1.62 V
     - -40 C
     - typical
     - 1.2124
     - 2.77
     - 0.066
     - 78.2, 78.2
     - 1.2124
     - 1.2203
     - 43.9 (stretch, missed)
     - 15.5, 38.4
     - 23.6
   * - fs_hot_1v98
     - fs
     - 1.98 V
     - 85 C
     - typical
     - 1.2140
     - 4.12
     - 0.128
     - 75.9, 75.9
     - 1.2140
     - 1.2225
     - 52.9
     - 12.0, 29.2
     - 14.5
   * - ff_hot_rc_high
     - ff
     - 1.98 V
     - 85 C
     - high
     - 1.2079
     - 3.51
     - 0.169
     - 77.3, 77.3
     - 1.2079
     - 1.2191
     - 56.2
     - 13.4, 33.9
     - failed, no figure
   * - ss_cold_rc_low
     - ss
     - 1.62 V
     - -40 C
     - low
     - 1.2117
     - 3.26
     - 0.067
     - 76.7, 76.8
     - 1.2117
     - 1.2686
     - 42.2 (stretch, missed)
     - 14.0, 34.2
     - 45.6

Every block starts and works at every crossing, and every locked row that
the run reaches holds there: the output lies between 1.2061 and 1.2140 V
(the settled wake-up output equals the vref bench's at each corner and
load), idd_pd is at most 0.20 nA, the margin at least 75.6 deg, the
wake-up at most 39.2 us, ready_us 97.5 us and ready_error_pct at most
8e-5 %, and tc_box at most 45.6 ppm/C where it ran. idd_on is judged at tt
alone and reaches 4.12 uA at the hot corners. Two things fail: the tc
bench at ff_hot_rc_high and the stretch row psrr_dc at every corner on
1.62 V. The start-up peak, which no row bounds, also rises above 1.26 V at
three cold corners.

tc at ff_hot_rc_high gives no figure
   ``make crossings`` (its second call, ``signoff sim crossings/topal.toml
   tc --corner sf_cold_1v62,sf_hot_1v98,fs_cold_1v62,fs_hot_1v98,ff_hot_rc_high,ss_cold_rc_low
   --samples 0 -j 2 --out build/crossings/tc`` at commit c7d5176) printed
   no figure at ff_hot_rc_high, because the sweep left the started state.
   We reran its deck with every node saved. From -40 to 40 C the 100 us
   transient operating point of each point ends with the start-up still
   on: at -40 C ``vref`` sits at 0.332 V, ``g`` at 1.960 V on a 1.98 V
   supply, the sense node ``x`` at 1.980 V and ``pbias`` at 0.532 V, with
   4.3 uA drawn. From 45 C up every point reaches the started state (1.2118
   V at 45 C, 1.2079 V at 85 C). The state is a true solution of the
   circuit and not a short transient. A further 500 us transient from it
   with 10 ns steps moves ``vref``, ``g``, ``pbias`` and ``x`` by under
   0.1 mV.

   The operating point shows the cause. While ``x`` is high, the bias kick
   (the kb stack, 1.13 uA) pulls ``pbias`` down until the bias diode Xbp1
   carries that current on top of the 0.2 uA of Xbn2, which takes a
   source-gate voltage of 1.45 V at this corner. The ten second-stage load
   units copy ``pbias`` and could source ten times the kick into ``g``, so
   the gate-line pull-down (the kg stack, 1.65 uA) can't lower ``g``. The
   load units sit in the linear region 20 mV below ``vdd`` and carry
   exactly what the kg stack draws (0.165 uA each). With ``g`` at ``vdd``
   the sources M1 to M3b carry nothing, ``vref`` stays low, ``x`` stays
   high and both kicks stay on. The second stage can't break the state
   either: ``a`` and ``b`` sit together at 0.57 and 0.58 V, so ``db``
   rests at 0.14 V and Xcs is off.

   Whether a start lands in this state depends on whether ``g`` falls
   before ``pbias`` does. The transient operating point applies the full
   supply at once with every node at zero, so ``pbias`` starts at ``vss``
   and the load is at full strength before the kg stack has moved ``g``.
   The same deck with 10 ns steps in place of 100 ns starts (1.2114 V at
   -40 C), and so does a 100 ns supply ramp from zero (``vref`` passes 1.1
   V 26 us after it). At this corner the startup bench and both wake runs
   start at -40 and 27 C as well (``signoff sim crossings/topal.toml
   startup wake --corner ff_hot_rc_high --at temp=-40,27``: 1.2114 and
   1.2128 V, wake_us at most 42.7 us). In the 1 ms ramp ``pbias`` follows
   the supply and ``g`` is pulled down first, and in power-down Xcp holds
   ``pbias`` at ``vdd``. The second state is real all the same, so a
   supply that rises fast enough onto a fully discharged macro could
   leave it stuck. The start-up has to be changed so that the bias kick
   can't make the second-stage load stronger than the gate-line pull-down,
   for example by ending the bias kick on ``bz`` alone. The circuit is left
   as it is here, and a rerun of ``make crossings`` shows whether a change
   of the start-up removes the state.

psrr_dc misses at 1.62 V
   The stretch row misses at every crossing on 1.62 V and holds at every
   one on 1.98 V (same run). The loop holds the current of M1 and M2, but
   the output branch copies it through its own drain voltage. On 1.62 V,
   M3a and M3b keep only 0.41 V across them, and at 85 C their saturation
   voltage is 0.29 V, so their output conductance is about 24 times that
   of M1 and M2, which keep about 1 V. The operating points of the psrr
   deck at each corner (ss_cold from ``signoff sim signoff/topal.toml psrr
   --corner ss_cold`` on the same commit):

   .. list-table::
      :header-rows: 1

      * - Corner
        - M3a source-drain
        - M3a saturation
        - M3a gds
        - M1 gds
        - psrr_dc_db
      * - ss_hot_1v62
        - 0.414 V
        - 0.290 V
        - 32.3 nS
        - 1.32 nS
        - 30.0
      * - ff_hot_1v62
        - 0.414 V
        - 0.285 V
        - 29.9 nS
        - 1.32 nS
        - 30.6
      * - sf_cold_1v62
        - 0.411 V
        - 0.189 V
        - 6.68 nS
        - 1.22 nS
        - 43.6
      * - ss_cold
        - 0.408 V
        - 0.178 V
        - 5.47 nS
        - 1.08 nS
        - 44.6
      * - ss_cold_1v98
        - 0.767 V
        - 0.190 V
        - 1.27 nS
        - 0.87 nS
        - 61.5

   At ss_hot_1v62 the output branch's current moves by 2 (32.3 - 1.3) nS
   per volt of supply, and across R2 (87 units, about 490 kOhm) that
   predicts 30.3 dB against the 30.0 dB found. At the locked ss_cold
   corner the same sum predicts 47.3 dB against 44.6 dB, so the low
   supply also explains most of the drop there that the loop gain left
   open. The rejection at DC is therefore set by the headroom of the
   output branch at low supply, and
   a longer or cascoded output source or more headroom over ``vref``
   would raise it. The row gates nothing, and the amplifier is being
   changed for the supply steps of findings 10 and 11, so this is left
   for that change and stays in signoff/pending.

Start-up peak above 1.26 V at the cold corners
   In the 1 ms ramp the output rises to 1.2770 V at sf_cold_1v62, 1.2686
   V at ss_cold_rc_low and 1.2654 V at ss_cold_1v98 before it settles
   (the settled values are in the table). This is the hand-over of
   findings 11 and 15, and the overshoot figure that the startup bench
   will print is meant to bound it.

Start-up under mismatch
-----------------------

The row startup_spread runs the startup bench in 20 fixed-seed mismatch
samples at ss_cold and ff_hot, and every sample must settle between 1.14
and 1.26 V after the 1 ms supply ramp. ss_cold has the least drive in the
start-up, and ff_hot the most leakage.

With the current second stage and start-up, and the drawn core
extracted, the signoff run at commit f04053b gives:

.. list-table:: startup_spread with the current design (signoff run signoff/topal.toml at commit f04053b)
   :header-rows: 1

   * - Corner
     - Samples
     - Lowest
     - Highest
     - Mean
     - Sigma
   * - ss_cold
     - 20
     - 1.1843 V
     - 1.2321 V
     - 1.2110 V
     - 10.3 mV
   * - ff_hot
     - 20
     - 1.1860 V
     - 1.2265 V
     - 1.2086 V
     - 9.4 mV

The lowest sample, ss_cold sample 8, was run again with its inner nodes
written out (signoff sim startup at ss_cold with 20 samples, working
tree after commit 3ed25bb). The kick pulls ``g`` to 70 mV at 1.21 V of
supply, ``db`` reaches its operating level by 0.85 ms, ``x`` falls once,
and the output settles at 1.1843 V, 0.24 mV under its peak.

The first cut gave the figures below.

.. list-table:: startup_spread (signoff sim signoff/topal.toml startup --corner ss_cold,ff_hot --samples 20 -j 2 at commit 74eaed2, schematic, first cut)
   :header-rows: 1

   * - Corner
     - Samples
     - Lowest
     - Highest
     - Mean
     - Sigma
     - Peak in the ramp
   * - ss_cold
     - 20
     - 1.1845 V
     - 1.2361 V
     - 1.2103 V
     - 13.5 mV
     - 1.2462 to 1.2719 V
   * - ff_hot
     - 20
     - 1.1842 V
     - 1.2355 V
     - 1.2090 V
     - 14.1 mV
     - 1.1908 to 1.2417 V

Every sample starts and the row is met. The lowest sample lies 44 mV
above the limit. The run took 8 min 34 s on two cores for 42 runs (the 40
samples and the two nominal runs of startup_vref), 17 CPU minutes or about
24 s a run, so the row adds about 2 to 3 minutes to CI on eight cores.

We read the waveform of the lowest sample at ss_cold (sample 8, its deck
rerun with the inner nodes written out). ``vref`` stays under 3 mV until
the supply reaches 1.05 V. The sense node ``x`` rises from about 0.55 ms
(0.9 V of supply), the kicks pull ``pbias`` to 16 mV at 0.70 ms and ``g``
to 4 mV at 0.80 ms (1.30 V of supply), ``vref`` passes 1.1 V at 0.81 ms
and peaks at 1.246 V at 0.85 ms, and ``x`` is back at 15 mV by 0.90 ms.
The output stays within 1 % of its final 1.1845 V from 0.88 ms on, moves
by under 1 nV over the last 50 us, and the macro draws 2.27 uA.

Design failures
---------------

Each failure met while building the first cut, with its cause and fix,
and then those met in the supply-step repair.

Start-up figures lost in the control section
   The first start-up deck with ramps measured its final value and peak
   with ``.meas`` lines in the netlist, whose window depends on the
   ``ramp`` parameter. ngspice printed them, but the control section
   could not read them as vectors, so every run failed on the overshoot
   arithmetic. The measures now run in the control section, with the
   window taken from the last time point of the run.

Supply current ringing in power-down
   Read step by step, the power bench's supply current in power-down
   alternated between -5.97 and +6.41 nA at ff_hot, the ringing of
   ngspice's trapezoidal rule on the macro's capacitances. Its time
   average over the last 20 us (0.216 nA) was the right figure, but a
   figure should not rest on averaging a numerical oscillation. The
   bench now integrates with Gear's method, which gives 0.215 to 0.218
   nA at every step and 0.2164 nA on average (signoff sim power at
   ff_hot on the working tree after commit 3ed25bb).

Small overshoot taken for a missing prefix
   Run at ss_cold alone, the start-up bench's worst overshoot was 0.777
   mV, and signoff refused the figure as one that seems to lack its
   unit's prefix, so the row read "not measured". The start-up and line
   benches now list their millivolt figures in ``as_printed``, since
   figures well under 1 mV are what a good design gives there.

Line rows refused by signoff
   signoff refused the three line rows because their deck never uses
   ``{vdd}``, which each corner sets. The line bench steps the supply
   across the specification's range on purpose, so each row now says so
   in its reason.

Parent netlist not found
   Every bench failed to find ``topal_open``. The benches included only
   ``topal.spice``, while ``topal`` instantiates ``topal_open``. Each bench
   now includes ``circuits/topal_open.spice`` before ``circuits/topal.spice``.

A figure printed twice
   The mismatch run of the vref bench failed because ``vref_v`` was
   printed twice, once by ``.meas`` and once by ``echo``. The measures
   are renamed (``m_vref``, ``m_ripple``, ``m_peak``), so each figure is
   printed once. The start-up bench had the same fault and the same fix.

Operating point lost in the supply-rejection bench
   ``psrr`` printed an operating-point voltage taken after the AC run,
   when the vector no longer held the DC value. It is now printed right
   after ``op``.

Tail and load copies short of their current
   The first-stage tail copied only 0.14 uA of its 0.2 uA and the
   second-stage load 0.55 uA of its 1 uA. Both were single wide devices
   mirrored from a 2 um bias diode, and in this kit a wide pfet has a
   higher threshold (25 mV higher at 4 um, 43 mV at 20 um). The tail is
   now two separate 2 by 8 um devices and the load ten, each the bias
   diode's own size, and they copy 0.20 and 1.007 uA.

Start-up replica over its budget
   With two long pfets in series the start-up's replica pull-up drew 52
   nA after start, over the 50 nA budget. A third device in series brings
   it to about 37 nA.

False state with a dead bias
   At 1 pF the loop bench found a second operating point: the
   beta-multiplier off, the amplifier's output railed and ``vref`` at 1.58
   to 1.62 V. The bias kick is gated by the ``vref`` sense, and with a
   small load ``vref`` rises so fast that the kick ended before the bias
   had started. A bias-alive sense now drives a second kick: a copy of
   the bias diode current pulls node ``bz`` up against a one-tenth copy
   of the NMOS bias diode, and while ``bz`` is low a small pfet pushes
   current into ``nbias``. ``bz`` is clamped low in power-down, so every
   wake-up runs the kick until the bias is alive, and the kick's path is
   opened by ``off`` in power-down. The sense draws about 5 nA.

Fatal model error at ss_cold
   Every bench failed at ss_cold with a fatal BSIM error. The ss models'
   bin for a 0.42 by 20 um device has a negative channel-length
   modulation parameter (Pclm). Every long device is now 0.5 by 20 um,
   which falls in a bin with valid parameters. The 0.42 by 1 um nfet
   gives only a warning (Eta0) at ss and was kept.

Core branch nodes floating in power-down
   The plan lets ``a`` and ``b`` rest on the pnp emitters in power-down,
   but an emitter holds its node only from above. In the power bench at
   tt, with ``pd_n`` low, ``a`` and ``b`` fell from 0.72 V together with
   the first-stage tail as it discharged, through the gate capacitance of
   the pair to its tail and n-well: about 85 us into power-down ``a`` and
   ``b`` reached -0.30 and -0.17 V, with the tail near 0.1 mV, while the
   operating point in power-down puts them at 0.36 and 0.19 V. Only
   leakage brings them back, so a wake-up would start from a state set
   by the length of the sleep. ``topal_pd`` now clamps ``a`` and ``b`` to
   ``vss`` with two minimum nfets (0.42 by 1 um) driven by ``off``. In
   the same bench they dip to -17 and -9 mV for under 100 ns, lie within
   1.1 mV of ``vss`` 200 ns after ``pd_n`` falls and within 2 uV by the
   end of the sleep. The on state is unchanged (``a`` and ``b`` at 0.723
   V, idd_on 3.443 uA), and idd_pd at tt is 0.064 nA (signoff sim power
   at tt on the working tree after commit d110f4d, schematic; waveforms
   with and without the clamps from the power deck of the run at commit
   356d71d). The tail and the mirror node ``da`` are still left to the
   pair and the mirror diode: 100 us into power-down they sit at 0.11
   and 0.12 V and are still falling, while the operating point in
   power-down, where the wake bench starts, puts both at 4 mV. A wake-up
   after a short sleep is not benched.

Loop figures from a transient snapshot
   The tc, loop and psrr benches first ran ``optran 0 0 0``, which skips
   Newton's method and both kinds of stepping, so the operating point
   was the state at the end of a 100 us transient. The output was right,
   but nodes that settle only by leakage were not: the start-up's
   series stack ``kg1`` to ``kg3`` sat near -0.21 V against +5 mV in the
   true solution. At tt the loop bench gave 79.33 dB, 117 kHz and 78.2
   deg from the snapshot against 79.79 dB, 122 kHz and 76.8 deg from the
   true operating point. The loop and psrr benches now run ``optran 1 1
   1``, so the transient is only a fallback, and all three guard the
   output as above.

False point in the tc sweep
   With ``optran 1 1 1`` the tc sweep at ff_hot failed its guard (signoff
   run at commit 64b5129): the point at -10 C read 0.458 V, with node
   ``b`` at 3.6 V on a 1.98 V supply and 5.5 mA flowing into the supply,
   a false numerical solution of the kind the field notes report for
   res_xhigh_po. Newton's method failed from the neighbouring point, and
   gmin stepping, after singular-matrix warnings on the resistor chains,
   landed there. With 1 C steps gmin stepping started 112 times in 126 points, and with
   ``optran 1 0 0`` the transient fallback stopped on a too-small time
   step at -35 C. The tc bench therefore keeps ``optran 0 0 0``, where
   each of the 26 points takes its own 100 us transient, and gives 26.74
   ppm/C at ff_hot with every point between 1.2098 and 1.2139 V (signoff
   sim tc at ff_hot on the working tree after commit 64b5129).

Phase margin taken from a wrong reference
   The loop bench computed the margin as 180 deg plus the phase at
   crossover minus the phase of T at the first point of the sweep, 1 Hz.
   The dominant pole sits near 13 Hz, so at 1 Hz T has already turned by
   about 4.4 deg, and the bench overstated the margin by that much. T of
   a negative-feedback loop is real and positive at DC, so the margin is
   180 deg plus the phase at crossover. The sweep now starts at 10 mHz,
   where T reads -0.04 deg at tt, and the bench prints that phase
   (``dc_deg``) and prints no margin unless it lies within 10 deg of
   zero. At tt the margin reads 76.8 deg with the true operating point.

Start-up stacks without wire load
   The inner nets of the start-up's series stacks (``pr1``, ``pr2``,
   ``ns``, ``kg1`` to ``kg4``, ``kb1`` to ``kb4``) had no estimated wire
   load, against the plan's rule of one on every net. Each now carries 2
   fF. The start-up bench at tt is unchanged: 1.2133 V settled, 1.2214 V
   peak (signoff sim startup at tt on the working tree after commit
   486a25f). Read along the 1 ms ramp, nothing moves below 0.9 V of
   supply; between 0.9 and 1.08 V the sense node rises, the gate line is
   pulled to 1 mV and the core starts; by 1.26 V of supply the sense
   node is back at 23 mV, and the output follows the supply to 1.2 V at
   1.44 V and settles at 1.2133 V with 3.443 uA drawn.

Drawn core
----------

The pnp array, the split resistors and the input pair are drawn by
``layout/topal_core.py``. The resistors and the pfets come from Magic's
device generators run in batch, and the pnp units from the kit's fixed
pnp_05v5 cell. The script places them and wires them with straight
metal, and signoff extracts capacitance only.

``topal_pnp`` is a 5 by 5 array at a 4.45 um pitch with Q1 at the centre,
Q2 in the rest of the inner 3 by 3 and the two units of Q3 at the middle
of the top and bottom rows, so the centroids of Q2 and Q3 both fall on
Q1. A metal 1 sheet ties every base, collector and dummy emitter to
``vss``, and each active emitter comes up to metal 2 through a hole in
the sheet. ``topal_res`` is one row of 109 res_xhigh_po_1p41 stripes
from a single generator call, so the implants and the guard ring are
the generator's own. The 20 stripes of R1 are spread evenly through R2
and mirrored about the centre stripe (R1 at stripes 4, 9, 14, 20, 25, 30,
35, 41, 46 and 51 and their mirror images about stripe 54), and each
chain is joined in series on metal 2 with R1 and R2 on separate tracks.
``topal_pair`` places four 30 by 4 um fingers in the order a1 b1 b2 a2,
with the right two mirrored, on one n-tap ring tied to ``tail``.

.. list-table:: Drawn cells (run: signoff run signoff/topal_pnp.toml, topal_res.toml and topal_pair.toml at commit bdcb8f6, 2026-12-25, extracted)
   :header-rows: 1

   * - Cell
     - Area
     - Wiring
     - DRC (KLayout, Magic)
     - LVS
     - vref at tt, ss_cold, ff_hot
   * - topal_pnp
     - 526.6 um2
     - 20.3 fF
     - 0, 0
     - match
     - 1.21327, 1.21177, 1.20981 V
   * - topal_res
     - 1983.7 um2
     - 175.3 fF
     - 0, 0
     - match
     - 1.21327, 1.21177, 1.20981 V
   * - topal_pair
     - 716.2 um2
     - 144.4 fF
     - 0, 0
     - match
     - 1.21327, 1.21177, 1.20981 V

The settled output does not move with the drawn cells, since extraction
adds only capacitance. For the same reason these rows cannot see a
placement error, which is left to a test of the written GDS. Magic finds
no tap on the substrate under the pair, so its extracted netlist carries
82 fF from ``tail`` to an untied substrate node that signoff ties to the
bench's ground. The cell has no ``vss`` port, and LVS matches without one.

With the layout keys in ``signoff/topal.toml`` the models configuration
simulates the three cells extracted and every other block as schematic
(run: signoff run signoff/topal.toml at commit bdcb8f6). tc_box reads
36.2, 48.2 and 26.7 ppm/C at tt, ss_cold and ff_hot, idd_on 3.443 uA and
psrr_dc 51.3, 44.6 and 54.8 dB, all as on the schematic. The phase margin
now depends a little on the load, 77.2 and 76.3 deg at tt with 1 and 10
pF and 73.4 deg at worst (ff_hot, 10 pF), against 76.8 and 73.9 deg for
both loads on the schematic. We have not traced this. The likely path is
the coupling between the interleaved tracks of R1 and R2, which lets the
output reach the loop. The
mismatch run gives a sigma of 11.2 mV against 12.1 mV on the schematic.
The extracted devices are numbered afresh, and we take the change to
come from the different mismatch draw that each device then gets.
These figures belong to the first cut's amplifier. With the current
second stage the same run (signoff run signoff/topal.toml at commit
f04053b) gives 38.0, 50.0 and 28.6 ppm/C, 2.935 uA, 50.4, 44.1 and 53.3
dB, a phase margin of 60.2 and 59.3 deg at ff_hot with 1 and 10 pF, and
a sigma of 10.7 mV. The margin still moves a little with the load.

Failures met while drawing, with their causes and fixes:

Empty resistor cell from the generator
   The first batch run wrote an empty resistor cell and Magic reported
   that the box tool must be present. A freshly created cell has no box,
   and the generator places its device at the box. The script now sets
   ``box 0 0 0 0`` before each ``magic::gencell``. With that line the
   pnp generator also writes a unit.

Contacts off the grid
   KLayout reported 3204 off-grid contacts and 37 contacts that were too
   long or not rectangular in the pnp array. The contacts on the base
   and collector rings were spaced by fractions of the ring length, off
   the 5 nm grid, and the corners of each ring were placed twice. The
   positions are now snapped to the grid and each is placed once.

Wide-metal spacing at the emitter holes
   Magic's full rules reported 8 errors of met1.3a at the corners of
   the holes above and below Q1 with a 4.36 um pitch. There the sheet
   between two holes was 2.93 um wide, under the 3 um of wide metal,
   while wide metal reached the hole corners diagonally. Larger holes
   cut into the base contacts instead. A 4.45 um pitch makes every strip
   of the sheet 3.02 um wide, and the holes keep 0.3 um from each
   emitter, over the 0.28 um that wide metal needs.

Model
-----

The model in ``model/topal_model.py`` solves the closed loop at each
temperature from block characteristics that its command bench
(``model/bench.py``) simulates at the same corner through signoff's
header and netlist. The amplifier holds V(a) - V(b) at the input
difference vid that puts its output on the gate voltage the sources
need, so

.. code-block:: text

   I2 R1 = dVBE - vid,      dVBE = VBE1(I1) - VBE2(I2)
   VREF  = VBE3(I3) + K (dVBE - vid),      K = I3 R2 / (I2 R1)

with every quantity on the right taken from a block run:

.. list-table::
   :header-rows: 1

   * - Block run
     - What it gives
   * - ``decks/pnp.sp``
     - VBE of Q1, of the eight units of Q2 and of the two of Q3 over the
       core current (0.1 to 1.5 uA, Q3 at twice it) and -40 to 85 C, so the
       kit's high injection, emitter resistance and NF terms are all in
   * - ``decks/res.sp``
     - R1 and R2 at the same currents, with their voltage coefficients
   * - ``decks/branch.sp``
     - the currents of M1, M2 and M3a with M3b against the gate line, with
       the drains where the loop puts them (run twice, the second time at
       the solved output)
   * - ``decks/amp.sp``
     - the gate line against the input difference, at the core voltage of
       each temperature, so the amplifier's finite gain and systematic
       offset are both in vid
   * - ``decks/macro_tc.sp``
     - the whole macro's own temperature sweep, the curve the model is
       held to
   * - ``decks/macro_noise.sp``
     - ``.noise`` of the whole macro, and the transfer of a current across
       R1 and across R2 to the output

Before the bench was written we estimated the three terms that separate
the transistors from the ideal core. An input difference reaches the
output times K plus the shift of VBE3 with the current, 8.70 + 1/ln 8 =
9.18 (the usual 1 + K rounds the second term up to 1). At zero input
the amplifier puts ``g`` at 0.453 V at tt, while the sources need 0.51 V
for 0.5 uA, so with a gain near 300 the loop rests at about -0.19 mV, or
-1.7 mV at the output. M3a and M3b see 0.59 V across them against 1.08 V
for M1, so the output branch carries 1.9966 times the core current in
place of 2 (branch block with fixed drains), which costs 0.9 mV. These
add to about 2.6 mV, more than the 2 mV that the model is allowed, so
the model carries each of them. The bench gives 9.17 for the offset
gain, vid = -164.8 uV at an amplifier gain of 334 (-1.5 mV at the
output) and K = 8.685 against 2 R2 / R1 = 8.699.

The model agrees with the macro's sweep to 0.116 mV at tt (run: signoff
sim signoff/topal.toml model --corner tt, working tree committed as
bc75300). Its box TC is 37.73 ppm/C against the transistors' 37.96. The
first version of the bench held the drains of M3a and M3b at 1.21 V in
the branch run. That was fine for the design (0.112 mV), but with the
planted fault below, where the output sits at 1.277 V, the disagreement
grew to 0.60 mV. The branch run is now repeated with the drains at the
solved output and core voltages, which gives 0.130 mV under the fault.

Silicon estimate
~~~~~~~~~~~~~~~~

ngspice keeps the temperature coefficients of the res_xhigh_po heads
but holds each body at its tnom value. The bench reads the body model's
tc1 expression, tc2 and tnom from the kit's resistor models, has ngspice
evaluate tc1 at the corner (-2.47e-3 at 2000 ohm/sq), and takes the
body's share of a unit (97.6 % at tt) from one unit and its head. Each
resistor is then scaled by 1 + share (tc1 dT + tc2 dT^2) and the loop is
solved again. R1 and R2 keep their ratio, so only the core current
moves, falling faster than PTAT as the body resistance rises with cold.
At tt the estimate is 30.06 ppm/C against 37.96 in ngspice, with the
same output at 27 C (1.2134 V). The corner figures are in the README.
K = 8.7 was chosen where the worse of the two curves is lowest, and it
stays there: at every corner the worse of the two is the ngspice curve
or lies within a few ppm/C of it.

Yield before trim
~~~~~~~~~~~~~~~~~

The bench measures the kit's mismatch on 200 separate instances of each
matched unit, with the kit's mismatch switch on (``.param
MC_MM_SWITCH=1`` after the header) and the unit at its own bias: a pnp
unit at the core current, a resistor unit at 1 uA, a source unit at the
solved gate voltage, and the whole amplifier (pair, mirror, second stage
and bias) driven by its own feedback onto the loop's gate voltage, all
at the grid temperature whose bias they get (25 C at tt). At tt this
gives 466 uV for a pnp unit's VBE, 2.04 % for a resistor unit, 0.64 %
for a source unit and 980 uV for the amplifier's input offset (run:
signoff sim signoff/topal.toml model at the three corners, commit
f62566a, which the rest of this section uses).
10,000 samples (fixed seed) are built from unit draws (eight for Q2, two
for Q3, 20 and 87 for R1 and R2, one for each source) and each sample's
curve is the nominal one plus its deviations times the model's slopes,
taken as secants over two sigma.

.. list-table:: Output sigma at 25 C by source, tt
   :header-rows: 1

   * - Source
     - Plan
     - Model
   * - Amplifier input offset
     - 10 mV
     - 9.0 mV
   * - Q1 against Q2 and Q3
     - 4 mV
     - 4.5 mV
   * - R1 and R2
     - 3 mV
     - 2.6 mV
   * - M1, M2, M3a and M3b
     - 3 mV
     - 5.6 mV
   * - Root sum of squares
     - 12 mV
     - 11.8 mV

The sources come out above the plan because an error of M2 acts twice:
it moves dVBE through the current ratio of Q1 and Q2, and it moves the
ratio of the output current to the core current. M2 alone gives 0.76 V
per unit of relative error, or 4.9 mV. The 10,000 samples give a sigma
of 11.8 mV, against 10.7 mV in the 50-sample transistor run (signoff run
at commit f04053b), whose own sigma is uncertain by about 10 %. Full
solutions of the first 100 samples differ from the first-order curves by
0.80 mV at most and give a sigma of 10.47 mV against 10.51 mV, so the
first-order step costs nothing that matters here.

Before trim, 81.9 % of the samples lie inside the typical window of
1.176 to 1.224 V. The nominal output sits 10.7 mV under the top of the
window, less than one sigma, which is what the 4-bit trim is for. 91.4 %
meet the 60 ppm/C limit in ngspice terms and 94.1 % with the resistor
coefficient restored. The worst sample's TC is 108 ppm/C: a pnp
mismatch adds a PTAT term to the output, about 13 ppm/C for one sigma.

Planted fault
~~~~~~~~~~~~~

The planted fault ``m3b_length`` enters M3b with a 12 um channel in
place of 15 um. The output branch then carries about 12 % more than
twice the core current. The vref bench reads 1.2774 V at tt, outside the
typical window, so row vref_typical catches it (signoff sim vref on a
patched copy at commit 6823e97). The model sees the same slip through
its branch run: its output moves to 1.2773 V, K to 9.770 and its TC to
146 ppm/C, while it still agrees with the macro to 0.130 mV.

Output noise
------------

ngspice's ``.noise`` of the whole macro gives the output density, and the
model integrates it from 0.1 to 10 Hz. The poly resistors are not silent
in ngspice but nearly so: a chain of 20 units reads 6.7 nV/rtHz, which is
the thermal noise of the heads alone (20 times 136 ohm), against 43
nV/rtHz for the whole 113 kOhm. The bodies are behavioural resistors,
which ngspice treats as noiseless. The bench therefore adds their
thermal noise from the transfer of a current across R1 and across R2 to
the output (1.03 and 0.49 V/uA). In 0.1 to 10 Hz this changes nothing
that shows (62.110 against 62.124 uV), because flicker noise rules
there.

At tt the density is 80 uV/rtHz at 0.1 Hz, 28.7 at 1 Hz and 10.5 at 10
Hz, and the band holds 62.1 uV rms against the stretch aim of 30 uV. At
1 Hz the mirror load gives 66 % of the power (the two 4.5 by 20 um NMOS
devices), M2 22 % and the four pair fingers 5 %. M2 weighs ten times M1
because its noise current flows into R1 plus the emitter resistance of
Q2 (165 kOhm) while M1's sees only Q1 (52 kOhm).

Three changes were tried on circuits outside the project (scratch noise
bench and the row benches at the three corners on trial netlists on top
of commit f88989f). None was kept:

1. Each side of the mirror as two 4.5 by 20 um devices in series, with
   the transconductor shrunk to 4 by 4 um to match the mirror's higher
   gate voltage: 46.7 uV at tt. The phase margin fell to 55.2 deg at
   ff_hot and the wake-up stayed within 56.3 us, but the start-up at
   ff_hot with 1 pF overshot by 213 mV (10 us ramp) and 149 mV (100 us
   ramp), against 3.2 and 44.8 mV.
2. 200 kOhm of degeneration under each of M1, M2, M3a, M3b and the gate
   diode, 650 kOhm under each mirror device and 130 kOhm under the
   transconductor: 30.5 uV at tt. The loop gain fell to 25.6 dB at ff_hot
   and M3a and M3b ran out of headroom at 1.62 V and 85 C, so tc_box at
   ss_cold read 75.2 ppm/C against the 60 ppm/C limit.
3. The mirror degeneration alone, with the transconductor at 2 by 4 um:
   41.2 uV. tc_box improved (33.6, 48.6 and 14.6 ppm/C) and the phase
   margin too (63.5 deg at worst), but psrr_dc at ff_hot fell from 53.3
   to 47.1 dB with the lower loop gain, and the start-up at ff_hot with 1
   pF and a 10 us ramp overshot by 236 mV.

Every change that lowers the mirror's noise raises its gate voltage, so
the transconductor must be made weaker to keep ``db`` on ``da``, and then
``db`` must slew further before the second stage lets go of ``g`` when
the output overshoots at start-up. Degenerating the sources instead
costs the output branch the headroom it needs at 1.62 V. Reaching 30 uV
needs about four times less flicker power from the mirror and M2
together, which this topology gives only with a start-up that holds the
output through the longer slew, or with larger devices whose gate
capacitance moves the mirror and gate-line poles below the crossover.
The noise row stays open at 62.1 uV rms, and the datasheet gives that
figure as an estimate from ``.noise``.

Sequencer sign-off
------------------

``tb/topal_seq_tb.sv`` runs two sequencers (the default READY_COUNT of
96 and an override of 5) beside a behavioural model written from the
sequencer's description, and compares them 1 ps after every clock edge,
input change and output change. Its cases cover a wake-up at four clock
phases, ``en`` falling at every edge of the count, short pulses (7 fixed,
300 random), ``en`` toggled inside the count, the clock stopped high or
low after ``en`` falls or ``rst_n`` is asserted, ``rst_n`` at every edge of
the count, and 3000 random events. ``tb/topal_seq_reset_tb.sv`` starts
128 copies with ``clk``, ``en`` and ``rst_n`` at 0, 1, x or z and fails on
any unknown output after reset. ``tb/logic.py`` builds and runs both and
prints their summed failures: 0 of 197,574 and 28,416 checks (signoff sim
logic at commit 995252d). The planted fault ``seq_en_sync_clear`` makes
the clear from ``en`` wait for a clock edge and gives 3883 failures, 24 of
them in the clock-stopped case.

``flow/run.py`` takes ``topal_seq`` through the stock OpenROAD flow on
sky130hd with CORNERS = slow fast (the kit's ss_100C_1v60 and
ff_n40C_1v95 Liberty, since the kit has none at 1.62 or 1.98 V), a 5 %
derate on cells and nets and a 60 by 60 um die. It prints 496.95 ns of
setup slack (slow), 0.192 ns of hold slack (fast) and no routing or
antenna violation (signoff sim flow at commit b01cd17, 47 to 51 s). The
clear from ``en`` and ``rst_n`` is timed as a reset path: both inputs get
the same 0 to 500 ns budget against ``clk`` as the other ports, with no
false path, so the release is checked as recovery and removal at every
flop. The worst removal slack is 0.45 ns at fast (``en`` to ``count[5]``),
read in an OpenROAD session on the final design outside the flow. The
datasheet gives what this asks of the system.

Failures met while building the model and its plots:

Gate line not found in the macro's sweep
   The first macro sweep saved ``v(xdut.xcore.g)``, but ``g`` is a port of
   ``topal_open`` and so is named at the parent, ``v(xdut.g)``. ngspice
   stopped at the last point with "no such vector" and the bench failed,
   as it must.

Noise plot run by its test
   A test of the plot script gave "noise" as a plot name that does not
   exist. Once the noise plot was added, the test ran the real model
   bench for 150 s and wrote a PNG. The test now uses a name that cannot
   become a plot.

Mismatched units at the wrong temperature
   At tt the bench solves the loop on its 5 C grid and took the bias of
   the 25 C point for the mismatched units, but ran them at the header's
   27 C. The mean VBE of the pnp copies read 3.5 mV below Q1's at the
   same current, which is what gave it away. The mismatch deck now sets
   ``.temp`` to the grid temperature after the header. The unit sigmas
   moved by under 1 % (pnp 468.7 to 466.0 uV) and the yield sigma from
   11.81 to 11.84 mV.

Two plots in one run folder
   The temperature and noise plots both ran the model bench into
   ``build/plots/model``, and signoff empties its folder before a run, so
   the second run removed the data of the first. Each now has a folder
   of its own.
