Design notes
============

These notes describe the macro as it stands: how each block was sized
from its budget, what the simulation gives against that budget, and, at
the end, every failure met on the way and every attempt at a missed
figure. Figures come from the drawn core extracted (capacitance only)
with every other block as schematic, unless they say otherwise, and each
names the run that made it.

Core and output
---------------

The core runs at 0.5 uA a branch. With dVBE near 56 mV this needs R1 near
112 kOhm, which we build from 20 units of res_xhigh_po 1.41 by 3.8 um
(5.63 kOhm each). The output ratio K = 2 R2 / R1 aims at 8.7, the point
where the worse of the ngspice curve and the model's curve with the
resistor coefficient restored is lowest (design review, finding 1), so
R2 is 87 units. One unit of R2 moves K by 2/20 and VREF by 0.1 dVBE,
about 5.6 mV. Q1 is one pnp_05v5 unit, Q2
eight and Q3 two, each a separate instance. M1, M2, M3a and M3b are
pfet_01v8 of 3 by 15 um, which keeps their current mismatch near 0.6 %
and their off leakage low.

The output branch sits outside the loop, and M3a and M3b copy the core
current through their own drain voltage, ``vdd - vref``. At 1.62 V that is
0.41 V, against a saturation voltage near 0.2 V at -40 C and 0.29 V at 85
C, so M3 sits near the edge of saturation while M1 and M2, with their
drains on ``a`` and ``b``, kept about 1 V. The loop holds the current of M1
and M2, so the difference of output conductances reached ``vref``: 2.35
to 3.47 mV of settled shift between 1.62 and 1.98 V at 85 C, psrr_dc of
44.1 dB at ss_cold, and a TC curve that bent down at the hot end at
ss_cold. We now put 972 kOhm (eight res_xhigh_po_0p35 stripes of 16.5
um) between the drain of M1 and ``a``, and the same between M2 and
``b``. Half the output current across about 2 R2 drops K dVBE, which is
``vref`` minus VBE, so M1 and M2 sit at about the source-drain voltage of
M3 at every supply and temperature and their output conductances cancel
in the current ratio. The resistors are 1.4 % under 2 R2 on purpose, so
that M1 and M2 keep about 7 mV more than M3, which costs a little of the
cancellation and buys start-up margin (attempt 8 of the headroom table).
Both resistors are the same kind as R1 and R2, so the drop follows them
over temperature. In silicon the 0.35 um stripes carry less of their
resistance in the heads than R2's units (0.18 % against 2.4 %), which
moves the match by about 1.5 mV over the range, under 0.1 mV at the
output. A systematic width bias of 0.01 um would move it by about 16 mV
and the shift by up to about 1 mV. Building these resistors from R2's
own unit would remove that, at about 6000 um2.

Each new drain net carries a minimum n-diffusion junction to ``vss``.
Without it ngspice found operating points with a chain at tens of kV,
where the kit's res_xhigh_po model turns negative. In silicon it is only a
junction.

Amplifier and loop
------------------

The first stage is the lvt pair of ``topal_pair`` (two fingers a side, 30
by 4 um each) on a 0.8 uA tail of eight 2 by 8 um copies of the
beta-multiplier's bias, with an NMOS mirror load. Each side of the
mirror is two 12.5 by 14 um devices in series (350 um2). The second stage
is an NMOS transconductor of 3 by 4 um whose current flows into a PMOS
diode, one 3 by 15 um unit of the branch sources, and the diode's gate is
the gate line ``g``. ``g`` therefore sits one source-gate voltage below
``vdd`` at every frequency, and a supply step reaches the sources' gates
and sources alike. The dominant pole is an 80 by 80 um cap_mim_m3_1 on
``db`` (about 12.8 pF), referred to ``vss``. The transconductor's size puts
its gate voltage at 0.5 uA within 10 mV of the mirror diode's, so ``db``
rests on ``da``.

The tail, the mirror area and Cc were raised together by four times, from
0.2 uA, 90 um2 a side and 3.2 pF, to lower the mirror's flicker noise.
The mirror's gate then sits only about 35 mV higher, so the pair keeps its
headroom at ff_hot. The crossover scales with tail over Cc and the mirror
pole with tail over mirror area, so both stay about where they were, and
``db`` slews at the same rate at start-up. A larger mirror on the old tail
and Cc lost the race at start-up: ``da`` and ``db`` rose together from
``vss``, ``db`` overtook ``da`` and ``vref`` reached 1.795 V (noise attempt 4).
The 3.4 pF of mirror gate on ``da`` puts its pole near 340 kHz at tt,
above the crossover.

A drive limit keeps ``db`` from winding up while the supply ramps. A
replica of the transconductor (0.82 by 4 um on ``db``, about a quarter) is
compared with a copy of the bias current (pfet 1.4 by 4 um on ``pbias``),
and the excess goes into a pfet diode
and is mirrored four times into ``da``. Settled, the replica carries less
than the copy and the limit idles (a few pA into ``da``). When the branch
sources lack the headroom for the current that ``db`` asks for, the
transconductor falls into triode, and once it would carry about 1.3 times
its settled current (at ff, 1.62 V, where the bias is smallest against the
core current, and more at every other crossing) the limit raises ``da``
and so pulls ``db`` back. The limit became necessary with the drain
resistors above, because M1 and M2 now lose saturation at the same supply
as M3. It was first referred to a copy of the diode current, but in a
slow ramp the diode carries twice its settled current while the sources
hang, so ``db`` wound up that much further, and a 1 ms ramp at ss, 1.98 V,
85 C overshot by 25.4 mV (attempts 6 and 7 of the slow ramp at the end).

Supply steps and line
---------------------

The line bench steps the supply from 1.62 to 1.98 V and back with 10 us
and 1 us edges, then by 100 mV in 1 us, and prints the largest deviation
of each kind and the settled shift across the range (``dc_shift_mv``, the
output at 1.98 V minus that at 1.62 V after the 10 us edges). Because
``g`` follows ``vdd`` through the diode, a step reaches the output only
through the amplifier's finite speed and the output conductance of the
branch sources.

.. list-table:: Line figures (signoff run signoff/topal.toml at commit 24712d2; steps at each corner's own temperature, the shift at -40 and 85 C)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Row limit
   * - 10 us step, worst of 1 and 10 pF
     - 4.8 mV
     - 6.2 mV
     - 4.5 mV
     - 60 mV
   * - 1 us step
     - 19.6 mV
     - 20.5 mV
     - 20.7 mV
     - 60 mV
   * - 100 mV in 1 us
     - 6.1 mV
     - 6.7 mV
     - 7.0 mV
     - 12 mV
   * - dc_shift at -40 C, 85 C
     - 0.27, 0.44 mV
     - 0.29, 0.37 mV
     - 0.26, 0.60 mV
     - 1.2 mV
   * - psrr_dc
     - 63.1 dB
     - 56.6 dB
     - 61.6 dB
     - 50 dB (stretch)

Before the drain resistors the shift at 85 C was 2.76, 2.35 and 3.47 mV
at the three processes, and psrr_dc 50.4, 44.1 and 53.3 dB. The shift
that remains grows at 85 C, where M3's saturation voltage is highest, and
is largest at ff. The 1 us step is slew-limited in the second stage and
did not change. tc_box at ss_cold fell from 50.0 to 41.1 ppm/C, since the
curve no longer bends down at 85 C on 1.62 V, against an aim of 40.

Loop and supply current
-----------------------

The loop bench breaks the loop between ``amp_out`` and ``g`` of
``topal_open`` with Tian's probe and two AC runs, from 10 mHz, and takes
the margin only when the phase of T lies within 10 degrees of zero at DC.

.. list-table:: Loop and current (signoff run signoff/topal.toml at commit 24712d2)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Loop gain
     - 43.2 dB
     - 42.1 dB
     - 40.0 dB
   * - Crossover
     - 88.5 kHz
     - 64.9 kHz
     - 116 kHz
   * - Phase margin, 1 and 10 pF
     - 66.5, 65.8 deg
     - 70.9, 70.3 deg
     - 62.6, 61.8 deg
   * - Supply current, enabled
     - 3.655 uA
     - not run
     - 5.12 uA
   * - Supply current, power-down
     - 0.063 nA
     - not run
     - 0.121 nA

The load hangs on the output branch outside the loop, so the margin
hardly moves with it. The budget at tt, by branch: the two core branches
1.0 uA, the output branch 1.0 uA, the bias 0.2 uA, the tail 0.8 uA, the
second stage 0.5 uA, the drive limit's replica and copy about 0.13 uA and
the start-up after start about 40 nA, 3.67 uA in all against the 3.655 uA
simulated. The current rises to 5.12 uA at ff_hot because every branch
follows the PTAT bias over the resistor.

Start-up and wake-up
--------------------

The start-up senses ``vref``. A long-channel inverter whose pull-up is a
replica of the branch current holds the sense node ``x`` high while
``vref`` lies below about 0.8 V. While ``x`` is high, the start-up
presets the first-stage output instead of kicking the gate line. Three
minimum nfet switches join ``db``, the mirror diode ``da`` and a replica
of the transconductor (6 by 4 um, twice its width at its length), and ten
units of the bias (1 uA at tt) feed the joined node on top of the tail.
With the three diodes joined, the node settles where they share the tail
and the preset current, whatever the pair sees, and that leaves the
transconductor near its operating current at every corner. The
transconductor then pulls the gate line itself, and the core comes up on
the loop's own drive. The ten units charge the 12.8 pF of Cc at about
0.2 V/us, against about 0.04 V/us from the tail alone.

``x`` falls when ``vref`` crosses about 0.8 V, and that ends the preset.
By then ``db`` has rested within a few millivolts of its operating point
for 1 to 2 us, and ``g`` has nearly reached its final level, so opening
the switches takes nothing away from the core. The loop takes over from
close to its operating point, ``vref`` rises on past the trip, and ``x``
falls once. The gate-line kick that this replaces ended at the same trip
while ``db`` was still far below its operating point, so the core was left
to the kick's fading current, ``vref`` sagged back below 0.8 V, and the
kick ran again two or three times before ``db`` arrived.

The units copy ``pbias``, so the preset can't run before the bias does,
and ``bz``, the bias-alive sense, kicks ``nbias`` until the beta
multiplier has started. While ``x`` is high the drive limit's injection
into ``da`` is switched off by a pfet on ``x`` (``Xgate`` in
``topal_amp``), because with ``da`` joined to ``db`` an injection would
raise both and feed itself. In a slow supply ramp the preset holds ``db``
as long as ``x`` is high, and the limit acts from the trip on. In the 1 ms
ramp at tt with 1 pF the bias starts at 720 us (1.30 V), ``x`` falls at
734 us (1.32 V), and the limit then holds ``db`` about 33 mV over its
final value until the sources have their headroom, so the output peaks
15.4 mV over at 780 us (1.40 V), as it did with the kick. The limit, not
the preset, also sets the 1 ms ramp at the ss process and 85 C with
ss_cold's passives and 10 pF, a point that no row sweeps: 21.2 mV at
1.62 V and 24.6 mV at 1.98 V, against 21.2 and 24.6 mV with the kick
(signoff sim of startup at ss_cold with the supply and temperature
overridden, and the kick's circuit rerun by hand on the same decks). In
power-down ``vref`` is clamped low, so ``x`` is high and the switches tie
``da`` and the replica to the clamp on ``db``, while ``pbias`` at ``vdd``
holds the units off. Their off current adds about 13 pA to the
power-down current at ff_hot (0.134 nA against 0.121 nA, power bench
on the preset alone at commit cf7ec6a; 0.142 nA with the power-down
clamps as well, in the fresh-clone CI at commit 2c952cd).

Once settled, ``x`` sits at about 30 mV and every switch is off. The
replica's node ``dr`` falls to 32 mV, so its switch to ``db`` carries
2.3 pA at ff, 85 C and 1.98 V (the preset units' switch carries 2.9 pA
from ``ps``, which sits at ``vdd``), and the join sees only the 3 mV
between ``da`` and ``db``. Taken against the pair's transconductance,
2.3 pA is well under 1 uV at the input. With ``x`` high the core runs
on the transconductor at nearly its operating current, so ``vref`` goes
past the trip, and no run of the sweeps below stayed with ``x`` high. Holding ``db`` at
``vss`` instead (attempt 4) left the core to the kick alone, which gave
a stable state at 0.808 V.

We read the wake at ff, 1.62 V, 85 C with 1 pF (the wake_pd deck of the
sweep below, rerun with the inner nodes written out). ``pd_n`` rises at 5
us and ``bz`` about 2.7 us later. ``db`` and ``da`` rise together to 0.57
V by 11.5 us, and ``g`` falls from ``vdd`` to 0.38 V by 12.5 us (0.3545 V
settled). ``vref`` leaves zero at about 11.3 us, ``x`` falls at 12.9 us with
``vref`` near 0.95 V and ``db`` 4 mV below its final 0.5725 V, and
``vref`` reaches 1.13 V at 14 us. When the switches open, ``da`` drops by
16 mV while the pair's a side carries less than half the tail, ``a - b``
is about +6 mV, and the loop lifts ``db`` to 1.6 mV over its final value
in about 4 us. ``vref`` peaks 11.7 mV over its final 1.2077 V at 18.3 us
and settles from above. The drive limit's node falls to 0.57 V while the
preset runs and the transconductor leads the gate line, with its
injection off, and returns to 1.41 V.

At ff, -40 C and 1.98 V with 1 pF, ``bz`` rises at 7.9 us, ``db`` and
``da`` reach 0.628 V by 11 us (2.7 mV over the final 0.6251 V) and ``g``
0.65 V by 13 us. ``x`` falls at 13.7 us, once, and ``vref`` passes 1.07 V
at 14 us, peaks 8.5 mV over at about 19 us and has no dip. On the 10 us
ramp at tt with 1 pF the supply is complete at 10 us and the bias starts
at 16.3 us. ``db`` reaches 0.59 V by 20.5 us, ``g`` falls to 0.54 V by
22.5 us, ``x`` falls once at 23.2 us with ``vref`` near 0.9 V, and the
output peaks 8.8 mV over its final 1.2123 V at 29.8 us.

No run of the sweeps below (57 start-up ramps at the three corners, 24
wakes by ``pd_n`` a corner, the six wakes under the sequencer and the 20
mismatch samples) has ``vref`` fall back below 0.78 V once it has passed
0.8 V, so none hands over twice.

.. list-table:: Worst overshoot and dip over 1.62 and 1.98 V, -40 and 85 C, 1 and 10 pF (signoff sim of wake_pd and startup at the three corners, working tree at commit cf7ec6a; every 10 pF wake under 0.002 mV)
   :header-rows: 1

   * - Process
     - wake_pd overshoot
     - wake_pd dip
     - startup overshoot, 10 and 100 us ramps
     - startup overshoot, 1 ms ramp
   * - tt
     - 10.2 mV (85 C, 1.62 V)
     - under 0.001 mV
     - 13.0 mV (85 C, 1.98 V, 100 us)
     - 15.4 mV (tt)
   * - ss
     - 8.3 mV (85 C, 1.62 V)
     - under 0.001 mV
     - 11.1 mV (85 C, 1.98 V, 100 us)
     - 4.8 mV (ss_cold)
   * - ff
     - 11.7 mV (85 C, 1.62 V)
     - 2.73 mV (85 C, 1.98 V)
     - 16.7 mV (85 C, 1.62 V, 100 us)
     - 8.6 mV (ff_hot)

Over 20 fixed-seed mismatch samples at ff, 1.62 V, 85 C and 1 pF the wake
overshoot lies between 11.07 and 12.10 mV (sigma 0.33 mV), and the row
wake_overshoot_spread holds that point. With the kick the same point
spread from 12.9 to 28.0 mV (design review, finding 46), because the
overshoot was set by how fast ``db`` arrived on the tail. Now the residue
after the hand-over is a few millivolts on ``db``, which the loop takes
up at its own speed. The wake at ss_cold with 10 pF under the sequencer
takes 54.6 us (wake bench), against 71.2 us with the kick, which leaves
25.4 us against the 80 us row.

The worst ramp point (the 100 us ramp at ff, 1.62 V, 85 C with 1 pF, 16.65
mV in the fresh-clone CI at commit 2c952cd) holds under mismatch too:
four seeds of the kit's mismatch (the run.sp of signoff sim at commit
a6fd35f, run by hand) give 16.1 to 17.3 mV.

Power-down state
----------------

In power-down every node of the macro sits at a rail, held there by a
clamp or through a resistor from a clamped node, and it gets there within
300 ns of ``pd_n`` falling, even at ss, 1.62 V, 85 C where the clamps are
weakest. A wake-up therefore starts from the same state after 300 ns, 5 us
or 1 ms of power-down, and the supply carries only leakage.

.. list-table:: Levels in power-down
   :header-rows: 1
   :widths: 40 10 50

   * - Nodes
     - Level
     - Held by
   * - ``g``, ``pbias``
     - ``vdd``
     - pfets on ``on`` in topal_pd
   * - ``limit``, ``inject``; ``pr1``, ``pr2``
     - ``vdd``
     - pfets on ``on`` in topal_amp; in topal_startup
   * - ``nbias``, ``bz``, ``db``, ``da``, ``vref``, ``a``, ``b``, ``e2``,
       ``e3``
     - ``vss``
     - nfets on ``off`` in topal_pd
   * - ``tail``
     - ``vss``
     - nfet on ``hold`` in topal_pd, until ``bz`` rises
   * - ``da_low``, ``db_low``
     - ``vss``
     - nfets on ``off`` in topal_amp
   * - ``ns``, ``ks``
     - ``vss``
     - nfets on ``off`` in topal_startup
   * - ``dr``, ``ps``
     - ``vss``
     - the preset's switches, which ``x`` holds on, to ``db`` and ``da``
   * - ``x``; ``hold``
     - ``vdd``
     - Xpv, with ``vref`` low; the inverter on ``bz``
   * - drain chains with ``m1_drain`` and ``m2_drain``, R2's taps,
       ``bias_src``
     - ``vss``
     - their resistors, from ``a``, ``b``, ``e3`` and ``vss``

Most clamps are minimum width at 1 um length, since each holds its node
against leakage only. Three nodes carry charge: ``db`` has Cc (12.8 pF),
``vref`` up to 10 pF of load and ``da`` the mirror gates (3.4 pF). Their
clamps, 1.5 by 0.5 um on ``db`` and ``vref`` and 0.42 by 0.5 um on ``da``,
bring them to ``vss`` within 300 ns at ss, 85 C (``db`` 0.1 mV at 290
ns). Every clamp conducts with no voltage across it in power-down, so the
clamps add almost no current there: idd_pd at ff_hot is 0.128 nA against
0.121 nA before
(power bench, at commit 7b71935 and at c68399e), and idd_on at tt stays
3.655 uA.

The tail is the one node held until the bias runs rather than until
``pd_n`` rises. When the macro wakes, ``pbias`` falls by about 1 V over 2
us as the beta multiplier starts. That pulls the tail down through the
gate-drain capacitance of its eight sources, and the pair's gates pass it
on to ``a`` and ``b``. ``hold``, an inverter on ``bz``, keeps the tail's
clamp on until the bias-alive sense rises, so the clamp takes the sources'
first current instead. The preset's units copy ``pbias`` too, so nothing
in the core moves before the clamp lets go. ``a`` and ``b`` are released with ``pd_n``.
Held on ``hold`` as well, they opened after the kick had started, and the
wake_pd overshoot at ff, 1.62 V, 85 C with 1 pF was 24.71 mV against 24.05
mV with the same circuit and ``a`` and ``b`` on ``off`` (at cf36fb5 and
with that one change).

Fast clamps kick their nodes at both edges. As the macro powers down, the
tail, ``da`` and ``db`` fall within about 30 ns and the pair's gates pull
``a`` and ``b`` against their clamps. With 0.42 um clamps on ``a`` and
``b`` and 1 um of length on the tail's clamp, ``a`` reached -77 mV. With
0.84 um clamps and 2 um on the tail it reaches -31 mV and ``e2`` -46 mV,
for about 30 ns, against -7 and -28 mV before the repair, when the tail
and ``da`` were left to fall slowly. When the macro wakes, ``da_low`` and
``db_low`` reach -23 mV, ``ns`` -81 mV and ``pr1`` and ``pr2`` 1.78 V,
0.16 V above ``vdd``, for a few nanoseconds. These kicks are the same
after any sleep, and each node returns to its working level as its
devices turn on, within 4 us of ``pd_n``.

The resistor nodes need more care, since the kit's res_xhigh_po is poorly
modelled with a terminal below its substrate. Two effects held them there
for microseconds. When the macro wakes, each clamp lets its channel
charge go into its node, and ``a``, ``b`` and ``vref`` then sat 3 to 9 mV
below ``vss`` until the core current started, about 3 us later. And
``e3`` had no clamp, so 300 ns after ``pd_n`` fell it still sat at 0.27
V. Its fall after a wake coupled through the resistor row into R1, which
pulled ``b`` and ``e2`` down to -6.5 mV for about 3 us. ``e2`` itself,
between R1 and Q2 only, took a 24 mV dip at each power-down as R2 fell
beside R1. Clamps on ``e2`` and ``e3`` and a charge dummy beside each
clamp of a resistor node (drain and source on the node, gate on ``on``,
half the clamp's area) removed the slow part. In the reenable deck at ss,
1.62 V, 85 C with 1 pF (three wakes and two power-downs, nodes written
out by hand from signoff's run folder), the time that any of ``a``,
``b``, ``e2``, ``e3``, ``vref``, the drain chains' ends and R2's taps spends
below -1 mV fell from 7.0 to 10.4 us to at most 0.33 us over the five
edges, and the deepest points are now the edges themselves: ``b`` -17.1
mV and ``a`` -11.7 mV for about 100 ns as the macro powers down, and
``e2`` -26.6 mV for a few nanoseconds as it wakes, before ``on`` rises
and its dummy takes the charge (base at commit 0e45d08, repair at the
commit that adds the dummies). With ``e3`` now at ``vss`` 300 ns after
``pd_n`` falls, the wake after 300 ns of power-down takes as long as the
one after 5 us: 17.601 and 17.604 us at that point, against 17.345 and
17.595 us before, with overshoots of 9.63 mV for both. The wake overshoot
at ff, 1.62 V, 85 C with 1 pF reads 13.13 mV (11.86 to 14.96 mV over its
20 samples), vref at tt 1.21249 V and idd_pd at ff_hot 0.1695 nA, as before
the change (signoff sim of reenable at ss_cold and ff_hot, wake_pd at
ff_hot, vref at tt and power at ff_hot).

Before the repair
~~~~~~~~~~~~~~~~~

The tail had no clamp, and neither had ``da``, the mirror's stack nodes,
the drive limit or the start-up's stacks. Each kept what the power-down
edge coupled into it and drifted towards its leakage level over
milliseconds. The table gives the levels at the moment ``pd_n`` rises at
ss, 1.62 V, 85 C with 1 pF (the first cut of the reenable deck on the
circuits of c68399e, with the inner nodes saved; the long power-down is the
operating point with ``pd_n`` low).

.. list-table:: Levels when ``pd_n`` rises, before the repair
   :header-rows: 1

   * - Node
     - after 300 ns
     - after 5 us
     - after a long power-down
   * - ``tail``
     - 0.420 V
     - 0.244 V
     - 0.004 V
   * - ``da``
     - 0.447 V
     - 0.262 V
     - 0.004 V
   * - ``db``
     - 0.245 V
     - 0.001 V
     - 0.000 V
   * - ``limit``
     - 1.666 V
     - 1.663 V
     - 1.268 V
   * - ``km`` and ``kx``
     - -0.264 V
     - -0.157 V
     - 0.006 V
   * - ``tm`` and ``tx``
     - -0.202 V
     - -0.142 V
     - 0.010 V
   * - ``ns``
     - -0.385 V
     - -0.231 V
     - 0.005 V
   * - ``ks``
     - 0.773 V
     - 0.651 V
     - 0.580 V
   * - ``pr1`` and ``pr2``
     - 2.009 V
     - 1.820 V
     - 1.620 V

After 300 ns the tail fell on while the bias started, took ``a`` and
``b`` to -0.12 V 0.47 us after ``pd_n`` rose, and ngspice stopped at the
drain chains (timestep too small). After a long power-down the same fall
took them to -0.05 V. With 10 pF, ``vref`` was still at 0.45 V after 300
ns, and the wakes after 300 ns and 5 us took 36.2 and 48.8 us.

After the repair, and with the gate-line kick of the time, every node was
within 5 mV of its level after a long power-down 300 ns after ``pd_n``
fell (``e3`` 4.9 mV, ``bias_src`` -4.1 mV, ``x`` 1.617 V, the tail 0.7
mV), within 0.1 mV after 5 us, and equal to it after 1 ms. The wake's
figures at ss, 1.62 V, 85 C with 1 pF follow (reenable deck, at commit
7b71935; 1 ms from the same deck with one power-down of 1 ms).

.. list-table:: Wake after each sleep, ss, 1.62 V, 85 C, 1 pF
   :header-rows: 1

   * - Power-down
     - Wake time
     - Overshoot
     - Dip
   * - 300 ns
     - 26.991 us
     - 6.795 mV
     - 0.136 mV
   * - 5 us
     - 26.994 us
     - 6.790 mV
     - 0.136 mV
   * - 1 ms
     - 26.994 us
     - 6.792 mV
     - 0.136 mV
   * - long (operating point)
     - 26.995 us
     - 6.796 mV
     - 0.136 mV

With 10 pF the wakes after 300 ns and 5 us took 49.25 and 49.26 us
(reenable at ss_cold, 1.62 V, 85 C with 10 pF). The wake bench at ss_cold
with 10 pF gave 69.73 us against 71.21 us before, and the wake_pd
overshoot at ff, 1.62 V, 85 C with 1 pF 24.49 mV against 24.45 mV, a
change well inside the 0.2 mV by which that figure moves with the
solver's step (see the rows below). Both ran at 7b71935, and at c68399e
for the figures before.

With the preset of the start-up in place of the kick (the circuits of
commit 2c952cd), the same point gives the same wake after every sleep:
within 1 % 17.373 us after ``pd_n`` rises after 300 ns of power-down and
17.378 us after 5 us, 8.344 and 8.342 mV of overshoot and under 0.02 mV
of dip (signoff sim reenable at ss_cold, 1.62 V, 85 C, 1 pF). The first
wake of the same run, from the operating point in power-down, reads
17.34 us and 8.344 mV on the waveform.

A 300 ns re-enable
~~~~~~~~~~~~~~~~~~

We read the re-enable after 300 ns at ss, 1.62 V, 85 C with 1 pF on the
circuits of commit 2c952cd (the reenable deck of signoff sim at that
point, rerun with the inner nodes written out). Times after the second
rise of ``pd_n`` are given as +t.

* ``pd_n`` falls at 125.0 us. Within 30 ns ``off`` is high, ``vref`` is
  at 8 mV, ``g`` has risen from 0.38 to 0.67 V and ``pbias`` from 0.61 to
  0.92 V, and both reach ``vdd`` by 290 ns. ``bz`` falls, ``hold`` rises,
  and the tail falls from 0.99 V to 0.30 V at 30 ns, 56 mV at 100 ns and 1
  mV at 290 ns. ``da`` and ``db`` follow (0.24 and 0.31 V at 30 ns, 5 and
  39 mV at 100 ns). ``a`` and ``b`` dip to -33 and -25 mV and ``e2`` to
  -45 mV, and are back within 6 mV by 100 ns. ``x`` swings to -0.42 V as
  ``g`` rises, and Xpv brings it back near ``vdd`` by 290 ns, which joins
  ``ps`` and ``dr`` to the clamped ``db``. Until then ``pbias`` couples
  ``ps`` up through the ten units' gate-drain capacitance, to 2.09 V at
  100 ns, where their drain junctions to the well hold it.
* At 290 ns every node sits at its long power-down level.
* ``pd_n`` rises at 125.3 us. The clamps on ``off`` and ``on`` open. The
  tail stays at ``vss``, ``a``, ``b`` and ``m1_drain`` rest near -6 mV
  after -23 mV for a few nanoseconds, and ``pbias`` falls from 1.62 V to
  0.70 V by +3 us while the ``bz`` kick lifts ``nbias`` to 0.71 V.
* ``bz`` rises at +3.6 us, ``hold`` falls and the tail rises to 0.82 V
  within 0.4 us. The preset's units charge ``da``, ``db`` and ``dr``
  together: 0.31 V at +6 us, 0.51 V at +8 us and 0.57 V at +10 us. ``g``
  leaves ``vdd`` at about +8 us and reaches 0.41 V by +12 us.
  ``da_low`` and ``db_low`` rise to 0.79 V for about a microsecond as
  ``da`` rises (2.53 V above ``vdd`` with the kick).
* ``vref`` leaves ``vss`` at about +10 us, crosses 0.8 V at +12 us, and
  ``x`` falls once, at +12.4 us. ``vref`` reaches 1.13 V at +15 us, is
  within 1 % at +17.3 us, peaks 8.3 mV over at +20 us and settles at
  1.2064 V. ``limit`` falls to 0.63 V while the preset runs and is back
  at 1.47 V by +15 us.

Re-enable rows
~~~~~~~~~~~~~~

The reenable bench wakes the macro from its operating point with ``pd_n``
low, powers it down for 300 ns, wakes it, powers it down for 5 us and
wakes it again, in one transient of 370 us with 120 us for each wake.
``pd_n`` comes through two kit inverters with 5 ns edges. The script
prints the settled output, the wake time, the overshoot and the dip of
the second and third wakes, each under the name of its power-down
(``wake_300n_us``, ``overshoot_5u_mv`` and so on), and the rows judge each
at both supplies and both temperature ends at the three corners with 1 pF.
A run that stops or a wake that has not settled gives no figure, and the
script exits non-zero.

.. list-table:: Re-enable, worst of 1.62 and 1.98 V and -40 and 85 C, 1 pF, after 300 ns / 5 us of power-down (signoff run of signoff/topal.toml in the fresh-clone CI at commit 2c952cd)
   :header-rows: 1

   * - Process
     - Settled output
     - Wake time
     - Overshoot
     - Dip
   * - tt
     - 1.2069 to 1.2107 V
     - 19.50 / 19.50 us (-40 C, 1.62 V)
     - 10.30 / 10.30 mV (85 C, 1.62 V)
     - 0.014 / 0.0001 mV
   * - ss
     - 1.2064 to 1.2111 V
     - 24.07 / 24.07 us (-40 C, 1.62 V)
     - 8.34 / 8.34 mV (85 C, 1.62 V)
     - 0.014 / 0.0001 mV
   * - ff
     - 1.2077 to 1.2104 V
     - 15.56 / 15.56 us (-40 C, 1.62 V)
     - 11.83 / 11.83 mV (85 C, 1.62 V)
     - 1.43 / 1.43 mV (85 C, 1.98 V)

Every row is met, with 13.2 mV to spare on the overshoot at ff, 1.62 V,
85 C. With the gate-line kick the same sweep read 24.68 mV there (at
commit 7b71935), and the wakes took 33.7, 43.1 and 27.5 us at worst. With
the kit's mismatch switched on (three seeds, the run.sp of signoff sim at
commit 12b2a07 run by hand) every run finished, and each sample woke the
same after 300 ns and 5 us: 11.1 to 11.7 mV over within 1 % at 11.4 to
11.5 us at ff, 1.62 V, 85 C, and 7.9 to 8.2 mV over at 17.3 to 17.6 us at
ss, 1.62 V, 85 C.

On the circuits with the kick (commit 7b71935) the wake's figures at that
point moved with the solver's accuracy more than with anything else in
the deck. With ngspice's default reltol (1e-3) and
the largest step at the ``tran`` step, the overshoot of the same wake read
16.1 to 22.3 mV with steps of 100 to 500 ns, 24.10 mV with 20 ns, and
24.37 and 24.41 mV with 2 and 5 ns (a deck with the first wake alone).
The deck therefore sets reltol to 1e-5 and steps at 100 ns: against the
same deck at a 5 ns step, the overshoot reads 24.675 and 24.671 mV against
24.625 and 24.623 mV, the dip 1.331 against 1.313 mV and the wake time
18.140 against 18.129 us. The 12 runs take 19 to 63 s each, about 6
minutes in all.

Output trim
-----------

The trim shorts units of R2, so it scales the PTAT term. A code c from -8 to
+7 (two's complement on ``trim[3:0]``, 0000 untrimmed) leaves R2 at 87 + c
units, and one unit moves the output by 2/20 of dVBE.

Budget by hand
~~~~~~~~~~~~~~

At 27 C dVBE is about 55.9 mV, so a step is 5.59 mV and the codes reach
-44.7 and +39.1 mV about code 0000. The +7 side has 1.1 mV over the 38 mV
that three sigma of the model's 11.8 mV and the corners' 4 mV ask for, so
the switches that stay on at code 0000 (the 1, 2 and 4-unit segments) may
take at most about 0.05 of a unit together at 27 C. A step scales with
absolute temperature: 4.3 mV at -40 C and 6.7 mV at 85 C, so steps and
range are judged at 27 C.

A correction of E at 27 C leaves E (1 - T / 300 K) over temperature, a
span of 0.42 E from -40 to 85 C, about 2.75 ppm/C for each millivolt of
constant error corrected. The amplifier's offset (8.9 of the 11.8 mV
sigma) is nearly constant, so a part one sigma out in offset gains about
24 ppm/C and one three sigma out about 73 ppm/C, while the PTAT errors
(pnp, resistor and source ratios) are repaired exactly. Untrimmed, 93 % of
the model's parts are within 60 ppm/C in ngspice terms, and the PTAT trim
can only lower that. The model's figures after trim are in the section
on yield below.

The trim must not cost the output branch its headroom, so nothing sits
above ``vref``. M3a and M3b keep 0.41 V at 1.62 V and code 0000, and 0.37 V
at +7 against about 0.29 V of saturation at 85 C. The drain chains of M1
and M2 must follow: +60 mV of R2 alone would give about 4 mV of settled
line shift at 85 C, so each chain switches segments of twice R2's unit
(two units in series, since it carries half the current) on the same bits.

Circuit
~~~~~~~

R2's segments of 8, 4, 2 and 1 units sit at the ``e3`` end, ending on taps
``t8`` to ``t1`` (``circuits/topal_res.py``). There Q3's 22 to 30 kOhm takes
what a supply step couples through the switches' gates, where at the
``vref`` end it would reach the output behind 0.52 MOhm. Each drain chain is
eight 0p35 stripes (14.96 um, about 110 kOhm each) and then 16, 8, 4 and 2
units down to ``a`` or ``b``, so their switches sit at the pair's inputs,
where their capacitance adds no pole to the loop. The stripes were
shortened from 16.5 um so that the drains keep the same 6.5 mV below
``vref`` as before at code 0000 (6.7 mV at tt in a probe of the vref
bench at commit 3b3ec26).

The segments sit 0.5 to 0.85 V above ``vss``. A standard nfet there is near
threshold cold and a standard pfet never turns on, so each switch is a
transmission gate of lvt devices with the pfet's well on its upper
terminal. A deck of one gate carrying 1 uA, its source swept from 0.5 to
0.9 V, against one R2 unit at the same corner gave:

============================  ==========  ===========  ==========================
Condition                     Source at   30 + 30 um   30 + 90 um (of a unit)
============================  ==========  ===========  ==========================
ss, -40 C, 1.62 V             0.80 V      249 Ohm      156 Ohm (0.024)
ss, -40 C, 1.62 V             0.85 V      403 Ohm      178 Ohm (0.027)
ss, -40 C, 1.98 V             0.85 V      41 Ohm       37 Ohm (0.006)
ss, 85 C, 1.62 V              0.60 V      78 Ohm       69 Ohm (0.011)
ff, 85 C, 1.62 V              0.60 V      55 Ohm       47 Ohm (0.010)
tt, 27 C, 1.8 V               0.70 V      47 Ohm       41 Ohm (0.007)
============================  ==========  ===========  ==========================

(The deck uses the corner header that signoff sim writes for the psrr
bench at commit 705efff, with the temperature and supply set as listed. It
was run on its own and is not part of CI.) At code 0000 ``e3`` sits at
0.834 V at ss, -40 C, 0.72 V at tt and 0.62 V at 85 C, and an on switch's
source is at most seven units (30 mV) above it. The nfet carries the hot
end and the pfet the cold end. R2's switches have a 30 um nfet and a 90 um
pfet, and the chains' switches are half as wide, so a chain's step with
its switch's resistance stays twice R2's. The pfet is the wider half
because its gate sits at ``vss`` when it is on, while the nfet's comes
from the bit's inverter at ``vdd``, and the section on supply rejection
below gives the reason. Code 0000 must give the untrimmed output, so bits
0 to 2 short their segment when low and the sign bit shorts the 8-unit
segment when high. One static CMOS inverter a bit (l = 0.5 um, for leakage) drives
one gate of each pair, and the input drives the other straight, so no gate
falls while the supply comes up (the failure table has the case). In power-down every segment and switch node hangs on
the string, which the ``vref`` clamp and Q3 hold at ``vss``, and the drivers'
inputs come from the sequencer's flops, so nothing floats.

Steps and range
~~~~~~~~~~~~~~~

The trim bench steps the port through the 16 codes in one transient at
27 C and 1.8 V, 40 us a code, and reads each code's last 5 us. Every code
settles to 0.05 mV within about 9 us at tt.

==========  ===========  ===========  ============  =============
Process     Step min     Step max     Range low     Range high
==========  ===========  ===========  ============  =============
tt          5.571 mV     5.714 mV     -44.92 mV     +39.19 mV
ss          5.565 mV     5.710 mV     -44.88 mV     +39.16 mV
ff          5.578 mV     5.720 mV     -44.97 mV     +39.24 mV
==========  ===========  ===========  ============  =============

(signoff sim trim, schematic, at commit b24ddda.) The largest step is the
major carry, where three switches leave the string and one enters it.
Against the hand budget the step is within 0.1 mV. With the wider pfets of
commit 8e7aa9a the bench reads steps of 5.515 to 5.758 mV and a range of
-44.93 and +39.12 mV at ss, and 5.585 to 5.704 mV, -44.98 and +39.27 mV at
ff (signoff sim trim at ss_cold and ff_hot). The wider spread at ss comes
from the transient reading, which leaves a code reached through a carry up
to 0.06 mV high (0000 after the major carry, 0100 after 0011): DC
operating points of every code at ss, 27 C, 1.8 V (scratch copy of the
psrr run) give steps of 5.57 to 5.70 mV with the 90 um pfets and 5.56 to
5.71 mV with 30 um. At ss, -40 C and 1.62 V the steps read 4.20 to 4.58 mV
and the range -34.6 and +30.0 mV, the PTAT scaling of the 27 C figures
plus under 180 Ohm of switch resistance, so every switch still conducts
there (signoff sim trim at ss_cold with vdd 1.62 and temp -40, at commit
8e7aa9a). The first cut with 30 um pfets read 4.11 to 4.74 mV, -34.5 and
+29.6 mV there (the same run at commit 705efff).

Extreme codes
~~~~~~~~~~~~~

The codes bear on the transient rows through M3's headroom and the
switches' capacitance. We ran the wake, line and loop benches at codes
0111 and 1000 beside 0000 at the points where each is worst, and kept a
row where the code moves the figure (signoff sim, schematic, at commits
b24ddda and 2b559c7):

=================================  ===========  ===========  ===========
Figure, point                      1000 (-8)    0000         0111 (+7)
=================================  ===========  ===========  ===========
wake overshoot, ff, 1.62 V, 85 C   13.00 mV     13.67 mV     13.39 mV
100 mV step, ff, 85 C, 1 pF        4.62 mV      5.89 mV      8.33 mV
line_dc, ff, 85 C                  0.276 mV     0.518 mV     1.065 mV
line_dc, ff, -40 C                 -0.023 mV                 0.301 mV
100 mV step, ss, -40 C, 1 pF       4.82 mV      5.28 mV      5.76 mV
line_dc, ss, 85 C                  0.106 mV     0.259 mV     0.607 mV
loop_pm, ff_hot, 10 pF             58.90 deg    58.82 deg
loop_pm, tt, 10 pF                 63.12 deg    63.03 deg
=================================  ===========  ===========  ===========

The trim's capacitance on ``a``, ``b`` and ``e3`` raised the worst wake
overshoot from 12.3 to 13.7 mV at code 0000 (schematic, ff, 1.62 V, 85 C,
1 pF, the previous circuits at commit d1a11f7 against 3b3ec26), and the
codes hardly move it, since the preset now ends the hand-over before the
output branch's drop matters. The settled line shift grows at +7, because
M3 and the sources lose 40 mV of headroom at 1.62 V and 85 C, and it is
the figure where a code bites: four mismatch samples at ff, 85 C and +7
read 0.21 to 1.31 mV, one of them over the 1.2 mV row, against 0.19 to
0.63 mV at code 0000 (signoff sim line --samples 4 at commits 2b559c7 and
705efff).

Those samples are parts that the trim never sets to +7. At +7 they sit at
1.2487 to 1.2665 V, 36 to 54 mV above the target, while a part gets +7
only when it reads at least 6.5 steps (36 mV) low, so its output at +7 is
at most about 2.8 mV above the target. The 1.31 mV sample (sample 3,
1.2604 V at +7) reads 0.61 mV at code 0000, where it sits at 1.2137 V.
The lowest of the 50 vref_spread samples at ff_hot (sample 22, 1.1836 V
at 0000, 25 mV under the corner's nominal) is the nearest to a real +7
part we have. At +5, its own code against the target, it sits at 1.2152
V and shifts by 0.62 mV, and at +7 it sits at 1.2279 V and shifts by
0.73 mV. The shift follows the output's level and the sources' own
mismatch, not the code, so a trimmed part keeps the margin of code 0000.
These four hand runs are copies of the line deck's sample run folders
at commit 705efff with only the code and seed changed, measured by
benches/line.py. The row line_dc_code keeps the nominal part at +7 and
1000, a part 39 mV above any trimmed +7 part, as the conservative check.

Power-down and start-up hold at the extreme codes. At ff_hot the
power-down current is 0.185 nA at codes 0111, 0000 and 1000 (0.142 nA
before the trim), and the enabled current moves by under 3 nA. The 10 and
100 us ramps at ff, 1.62 V, 85 C with 1 pF overshoot by 12.7 and 18.5 mV at
0111 and 12.3 and 15.4 mV at 1000 (signoff sim power and startup at
commit 2b559c7). The 1 ms ramp at ss, 1.98 V, 85 C overshoots by 25.4 mV
at 0000 and 26.7 mV at 0111, which no row covers. It is listed in
``signoff/pending`` with three attempts in the table at the end.

Production procedure
~~~~~~~~~~~~~~~~~~~~

The trim_search deck runs the procedure of the datasheet on one mismatch
sample in one ngspice process: the macro with ``topal_seq`` in Icarus, 27 C
and 1.8 V, 1 pF of load and the stated meter on ``vref`` (1 GOhm, 5 pF,
0.5 nA out of the pin). It reads the output 27 us after ``ready``, computes
the code in the control block, writes it to ``trim_in`` while the
transient is stopped, lets ``en`` fall for 1 us, reads again after the
next ``ready``, and corrects by one step if it still misses by more than
6 mV. ``benches/trim_search.py`` checks every step against
``model/trim.py`` and prints the trimmed error and the code.

The meter reads the target 0.89 mV low through the output's 0.52 MOhm,
so the deck aims at that reading. A 10 MOhm meter would read 60 mV low
and push every part to code 0111.

Over 20 samples at tt the codes ran from 1000 to 0100 and the trimmed
error from -4.68 to +2.24 mV (signoff sim trim_search --samples 20 at
commit 8677824, 63 s a sample). The largest error is a part that read
44.0 mV high and got the clamped code 1000, which corrects 44.9 mV. No
sample needed the correction step.

Supply rejection at code 0000
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At code 0000 the switches of bits 0 to 2 are on. Their pfets have the bit
itself (``vss``) on the gate, but their nfets take the bit's inverter
output, which is ``vdd``. At ss, -40 C and 1.62 V that nfet has about
0.79 V of gate drive over ``e3`` (0.834 V), close to the lvt threshold
there, so its resistance falls steeply as the supply rises. The drop
across R2's three on switches carries R2's current (0.67 uA there) and
adds straight to the output. With the first cut of 30 um pfets it fell
from 0.689 mV at 1.62 V to 0.356 mV at 1.68 V and 0.144 mV at 1.80 V,
which took psrr_dc at ss_cold from 56.6 dB before the trim to 44.9 dB
(the drops from a DC sweep of the supply in a scratch copy of the psrr
run at commit 705efff, psrr_dc from signoff sim psrr at that commit).
At tt (``e3`` at 0.72 V, 1.8 V) the same drop moves from 0.250 to
0.145 mV between 1.62 and 1.80 V, and at ff_hot from 0.242 to 0.179 mV,
so those corners kept 67.9 and 63.2 dB.

We split the slope in scratch copies of the psrr run at ss_cold (commit
705efff) by moving the on-state nfets' drivers onto a separate, fixed
1.62 V source, first those of R2's switches, then those of the drain
chains. The slope is the real part of the output at 1 Hz for 1 V on the
supply:

======================================  ===============  ==========
Nfet drivers on the fixed source        Output slope     psrr_dc
======================================  ===============  ==========
none, as built                          -5.71 mV/V       44.87 dB
R2's switches                           +1.44 mV/V       56.81 dB
drain chains' switches                  -5.67 mV/V       44.94 dB
both                                    +1.49 mV/V       56.55 dB
======================================  ===============  ==========

R2's switches make all of it: the drop across them falls by 7.20 mV/V,
against +1.44 mV/V from the rest of the macro. The chains' switches drop
the same and move just as much (7.25 mV/V), but that only moves the
drains of M1 and M2 against M3, and through their output conductance it
makes 0.05 mV/V at the output.

The pfet's resistance does not follow the supply, so the pfet is now
three times the nfet's width (90 um in R2, 45 um in the chains) and
carries most of the current where the nfet is weak. The drop goes as one
over the sum of both conductances, so its slope is the nfet's change over
the square of that sum. The three switches now drop 0.345 mV at ss_cold,
their slope falls to -1.80 mV/V, and psrr_dc reads 66.4, 70.0 and
62.8 dB at tt, ss_cold and ff_hot (signoff sim psrr at commit 8e7aa9a).
The 70 dB at ss_cold is partly the switches' -1.80 mV/V cancelling the
macro's +1.44 mV/V, but the switches alone would still give about 55 dB.
The attempts are in the table at the end.

The wider pfets add gate capacitance on ``e3``, ``a`` and ``b`` and on
the off switch of bit 3, whose gate is at ``vdd``, so they cost some
rejection at high frequency (psrr at 100 kHz 34.2 dB at tt against 36.1
before) and about 2 deg of loop margin at each corner. At code 0111 every
pfet's gate is at ``vdd`` (bits 0 to 2 are high, and bit 3's pfet takes
its inverter), so a supply step couples through three times the
capacitance into the taps and the chains. There the 1 us step of 1.62 to
1.98 V at ff, 85 C, 1 pF moves the output by 34.3 mV, against 21.3 mV
before, which no row runs at that code. The figures of the other benches
before and after the change (signoff sim at commits 705efff and 8e7aa9a,
drawn core extracted):

=======================================================  =======================  =======================  ================
Figure, point                                            30 um pfets              90 um pfets              Row limit
=======================================================  =======================  =======================  ================
psrr_dc, tt, ss_cold, ff_hot                             67.9, 44.9, 63.2 dB      66.4, 70.0, 62.8 dB      50 dB
psrr at 100 kHz, tt, ss_cold, ff_hot                     36.1, 31.6, 37.3 dB      34.2, 31.7, 34.6 dB
trim steps, ss, 27 C, 1.8 V                              5.565 to 5.710 mV        5.515 to 5.758 mV        0 to 7 mV
trim steps, ff, 27 C, 1.8 V                              5.578 to 5.720 mV        5.585 to 5.704 mV        0 to 7 mV
trim range, ss                                           -44.88, +39.16 mV        -44.93, +39.12 mV        -38, +38 mV
trim range, ff                                           -44.97, +39.24 mV        -44.98, +39.27 mV        -38, +38 mV
vref_typical                                             1.21248 V                1.21246 V                1.176 to 1.224 V
loop_pm, tt, ss_cold, ff_hot (worst of 1 and 10 pF)      63.03, 68.06, 58.82 deg  60.88, 66.38, 56.37 deg  45 deg
loop_pm_code (1000), tt, ss_cold, ff_hot                 63.12, 68.17, 58.90 deg  61.01, 66.58, 56.51 deg  45 deg
idd_pd, ff_hot, codes 0000, 1000, 0111                   0.170, 0.166, 0.160 nA   0.170, 0.166, 0.160 nA   100 nA
wake_overshoot, ff, 1.62 V, 85 C, 1 pF                   13.13 mV                 14.38 mV                 25 mV
wake_overshoot_code (0111), same point                   12.60 mV                 13.48 mV                 25 mV
wake overshoot, 20 samples, largest                      14.97 mV                 16.71 mV                 25 mV
line_dc, ff, 85 C, 1 pF, codes 0000, 0111, 1000          0.518, 1.065, 0.276 mV   0.541, 1.065, 0.307 mV   1.2 mV
100 mV step, same point and codes                        5.88, 8.13, 4.60 mV      6.01, 8.11, 4.75 mV      12 mV
10 us and 1 us steps, same point, code 0000              2.86, 17.09 mV           3.23, 18.13 mV           60 mV
start-up, 10 us ramp, ff, 1.62 V, 85 C, 1 pF, -8, 0, +7  12.41, 12.90, 12.74 mV   14.04, 14.28, 13.35 mV   25 mV
start-up, 100 us ramp, same point and codes              15.60, 16.98, 18.53 mV   17.06, 17.73, 17.75 mV   25 mV
start-up, 1 ms ramp, ss, 1.98 V, 85 C, 1 pF, 0, +7       25.44, 26.73 mV          25.12, 26.45 mV          25 mV (open)
=======================================================  =======================  =======================  ================

The wider pfets add up to 1.7 mV to the wake and fast-ramp start-up
overshoots at ff, 85 C, 1.62 V, and every figure stays within its row.
The 1 ms ramp point, open since the trim, moved down by 0.3 mV and is
still over. In power-down
nothing new hangs free: the switch nodes sit on the string as before, and
the power-down current did not move.

The row runs at the three corners only. Between them, at 1.62 V and 85 C,
psrr_dc reads 51.7 dB at ss and 44.9 dB at ff (52.4 and 45.1 dB with the
30 um pfets, 50.3 and 44.6 dB before the trim at commit d1a11f7; signoff
sim psrr at ss_cold and ff_hot with vdd 1.62 and temp 85). The switches
are not the cause there: with R2's drivers on the fixed source ff, 85 C,
1.62 V reads 44.4 dB. The macro's own slope is +5.5 mV/V at 1.62 V there,
against 1.44 mV/V averaged up to 1.98 V in the line bench, which points
at the output branch's headroom. No row covers that point, and it was not
investigated further.

Output noise
------------

ngspice's ``.noise`` of the whole macro gives the output density, and the
model integrates it from 0.1 to 10 Hz. The poly resistors are nearly
silent in ngspice: a chain of 20 units reads 6.7 nV/rtHz, the thermal
noise of the heads alone, against 43 nV/rtHz for the whole 113 kOhm,
because the bodies are behavioural resistors. The bench therefore adds
the bodies' thermal noise from the transfer of a current across R1 and
across R2 to the output. In 0.1 to 10 Hz this changes nothing that shows,
because flicker noise rules there.

With the old mirror (4.5 by 20 um a side on a 0.2 uA tail) the band held
62.1 uV rms at tt, and at 1 Hz the mirror gave 65 % of the power, M2 21
%, M1, M3a and M3b 7 % and the pair 5 %. M2 weighs more than M1 because
its noise current flows into R1 plus the emitter resistance of Q2 (165
kOhm), while M1's sees only Q1 (52 kOhm). Four times the mirror area on
four times the tail brings the band to 42.4 uV rms at tt and 42.9 uV at
worst (model bench in the signoff run at commit 24712d2), and the split
at 1 Hz is
now M2 43 %, the mirror 29 %, M1, M3a and M3b 14 % and the pair 10 %.
With the mirror's share at zero the rest would still give about 36.7 uV,
mostly M2, so the 30 uV stretch row needs the branch sources' flicker
noise lowered too. Longer or degenerated sources cost the output branch
the headroom that the line rows need (noise attempt 2), and larger ones
load the gate line, so the row stays open with its figure after the
attempts in the table at the end.

The untrimmed spread did not move with the mirror (vref_spread sigma
10.2 mV in the signoff run at commit 24712d2, against 10.7 mV), because the lvt pair gives most of the
amplifier's offset: 0.99 mV at the input against 0.50 mV from the old
mirror (kit Pelgrom coefficients), so four times the mirror area saves
only about 0.1 mV of the 1.1 mV. Less spread needs a larger pair, which
is a drawn cell.

Corners at the crossings
------------------------

The locked corners pair the slow process with cold and low supply and the
fast process with hot and high supply. ``crossings/topal.toml`` includes
the sign-off configuration and adds ten corners where the ranges cross
the other way: ss and ff at the opposite supply and temperature, sf and
fs at the least headroom (1.62 V, -40 C) and the most leakage (1.98 V, 85
C), and ff_hot and ss_cold with the passives moved the other way. ``make
crossings`` runs vref, power, loop, startup, psrr, wake, wake_pd and
reenable at each of them at its own supply and temperature, line at each with the
temperature of its rows, and tc at the skewed and passive corners only,
since it is a sweep of 26 transients. None of it runs in CI, because a
corner in ``signoff/topal.toml`` would run every row there. The load,
ramp and temperature sweeps of the rows still apply, so each figure below
is the worst over 1 and 10 pF and, for the start-up, the 10 and 100 us
ramps, with the 1 ms ramp apart, and for the re-enable both sleeps.
line_dc sweeps -40 and 85 C at each corner's process.

.. csv-table:: Crossings on the circuits of commit 2c952cd (make crossings on the working tree after commit 363b6ad, whose circuits and decks are those of 2c952cd, drawn core extracted; pm_deg is the least, the others the most over the loads, ramps, sleeps and temperatures named above)
   :header: "Corner", "vref_v", "idd_on_ua", "idd_pd_na", "pm_deg", "wake_us", "ramp overshoot", "1 ms overshoot", "wake overshoot", "wake dip", "re-enable overshoot", "re-enable wake_us", "psrr_dc_db", "dc_shift_mv", "tc_ppm"

   "ss_cold_1v98", "1.2112", "2.92", "0.078", "67.0", "43.1", "7.4", "6.9", "7.3", "0.00", "7.3", "16.7", "64.3", "0.43", "not run"
   "ss_hot_1v62", "1.2072", "4.32", "0.103", "64.6", "38.2", "10.9", "16.2", "10.6", "0.00", "10.8", "14.9", "47.8", "0.43", "not run"
   "ff_hot_1v62", "1.2066", "4.31", "0.121", "65.6", "36.4", "13.6", "11.1", "9.6", "0.00", "9.6", "13.4", "47.8", "0.50", "not run"
   "ff_cold_1v98", "1.2103", "2.91", "0.076", "67.7", "41.1", "7.3", "7.0", "7.1", "0.00", "7.1", "15.0", "64.4", "0.50", "not run"
   "sf_cold_1v62", "1.2080", "2.86", "0.057", "69.4", "46.9", "6.5", "6.6", "6.5", "0.00", "6.5", "20.4", "49.6", "0.41", "35.2"
   "sf_hot_1v98", "1.2055", "4.33", "0.159", "64.2", "35.1", "13.3", "11.4", "9.3", "0.00", "9.3", "12.0", "64.9", "0.41", "34.4"
   "fs_cold_1v62", "1.2115", "2.89", "0.057", "67.5", "46.0", "6.9", "2.9", "6.7", "0.00", "6.9", "19.0", "59.5", "0.94", "41.5"
   "fs_hot_1v98", "1.2081", "4.35", "0.119", "65.7", "35.2", "11.1", "8.6", "8.0", "0.00", "8.0", "12.0", "54.6", "0.94", "37.1"
   "ff_hot_rc_high", "1.2062", "3.76", "0.142", "67.5", "39.5", "10.8", "18.4", "6.9", "0.00", "6.9", "12.9", "62.0", "0.44", "39.5"
   "ss_cold_rc_low", "1.2110", "3.40", "0.057", "65.0", "40.1", "9.2", "8.5", "9.2", "0.00", "9.2", "17.0", "53.9", "0.54", "33.1"

Every locked row holds at every crossing, and so do the project's wake,
re-enable, start-up and line rows. The worst wake overshoot at a
crossing is 10.6 mV (ss, 1.62 V, 85 C), against 16.1 mV with the kick
(make crossings on the circuits of 24712d2), and no wake dips. The worst
ramp overshoot is 18.4 mV, on the 1 ms ramp at ff, 1.98 V, 85 C with high
passives, where the drive limit sets it as at the corners. The settled
line shift is largest at fs, 0.94 mV against the 1.2 mV row, and the
steps stay under 20.7 mV (1 us) and 8.2 mV (100 mV) at sf, 1.62 V,
-40 C. psrr_dc, a stretch row, misses at three crossings on 1.62 V, 47.8
dB at ss and ff at 85 C and 49.6 dB at sf at -40 C, as before the
preset. The crossings do not include the ss process at 1.98 V and 85 C,
where the 1 ms ramp overshoots by 24.9 mV with 1 pF (Start-up and
wake-up, and ``signoff/pending``).

With the trim's 90 um pfets, the clamps and dummies on the resistor
nodes and the drive limit on the bias, the transient benches and psrr
ran again at every crossing (signoff sim of startup, wake_pd, reenable
and psrr on crossings/topal.toml at commit 98701c2, one crossing at a
time with its supply and temperature, ss_cold_1v98 from make crossings
on the same tree; vref, power, loop, wake, line and tc were not rerun):

.. csv-table:: Crossings at commit 98701c2 (the most over the loads, ramps and sleeps; vref_v is the output after the start-up)
   :header: "Corner", "vref_v", "ramp overshoot", "1 ms overshoot", "wake overshoot", "wake dip", "re-enable overshoot", "re-enable wake_us", "psrr_dc_db"

   "ss_cold_1v98", "1.2112", "8.5", "8.1", "8.5", "0.0", "8.6", "17.2", "66.9"
   "ss_hot_1v62", "1.2075", "12.8", "9.9", "12.7", "0.0", "12.7", "17.8", "48.9"
   "ff_hot_1v62", "1.2068", "13.3", "2.6", "11.0", "0.0", "11.0", "13.8", "48.2"
   "ff_cold_1v98", "1.2104", "7.8", "7.8", "8.0", "0.0", "8.0", "15.6", "65.6"
   "sf_cold_1v62", "1.2080", "7.2", "7.3", "7.1", "0.0", "7.2", "20.8", "54.7"
   "sf_hot_1v98", "1.2057", "11.6", "4.0", "10.3", "0.0", "10.3", "12.4", "66.8"
   "fs_cold_1v62", "1.2118", "8.2", "3.9", "8.2", "0.0", "8.3", "19.5", "68.1"
   "fs_hot_1v98", "1.2083", "10.9", "4.3", "9.6", "0.7", "9.6", "12.5", "55.1"
   "ff_hot_rc_high", "1.2064", "9.3", "5.3", "7.7", "0.0", "7.7", "13.5", "63.0"
   "ss_cold_rc_low", "1.2114", "10.8", "9.4", "10.8", "0.0", "10.9", "17.4", "68.5"

Every start-up, wake and re-enable row holds there. The worst wake
overshoot is 12.7 mV (ss, 1.62 V, 85 C), the worst ramp overshoot 13.3
mV (ff, 1.62 V, 85 C, 100 us) and the worst 1 ms ramp 9.9 mV (ss, 1.62
V, 85 C). Only fs at 1.98 V and 85 C dips after a wake, by 0.7 mV.
psrr_dc still misses 50 dB at ss and ff at 1.62 V and 85 C (48.9 and
48.2 dB), with the passives of these corners; with the ff_hot passives
the point reads 44.9 dB (``signoff/pending``).

Drawn core
----------

The pnp array, the split resistors and the input pair are drawn by
``layout/topal_core.py``. The resistors and the pfets come from Magic's
device generators run in batch, and the pnp units from the kit's fixed
pnp_05v5 cell. The script places them, wires them with straight metal,
and signoff extracts capacitance only.

``topal_pnp`` is a 5 by 5 array at a 4.45 um pitch with Q1 at the centre,
Q2 in the rest of the inner 3 by 3 and the two units of Q3 at the middle
of the top and bottom rows, so the centroids of Q2 and Q3 both fall on
Q1. A metal 1 sheet ties every base, collector and dummy emitter to
``vss``, and each active emitter comes up to metal 2 through a hole in the
sheet. ``topal_res`` is one row of 116 res_xhigh_po_1p41 stripes from a
single generator call, and every group is mirrored about the axis between
the two middle stripes. The 20 stripes of R1 are spread evenly along the
row, R2's trim segments take the free places nearest the axis, and the 79
fixed units of R2 fill the rest. The lone unit of T1 sits just right of
the axis and one fixed unit just left of it. Each node of the chains is
one metal 2 wire over the pads of one side, and wires that don't overlap
share a track. R2 snakes through its segments, so each tap leaves at the
row end where its segment turns. ``topal_pair`` places four 30 by 4 um
fingers in the order a1 b1 b2 a2, with the right two mirrored, on one
n-tap ring tied to ``tail``.

.. list-table:: Drawn cells (signoff run signoff/topal_pnp.toml and topal_pair.toml at commit bdcb8f6, topal_res.toml at commit ab793ff, extracted)
   :header-rows: 1

   * - Cell
     - Area
     - Wiring
     - DRC (KLayout, Magic)
     - LVS
   * - topal_pnp
     - 526.6 um2
     - 20.3 fF
     - 0, 0
     - match
   * - topal_res
     - 2112.6 um2
     - 280.2 fF
     - 0, 0
     - match
   * - topal_pair
     - 716.2 um2
     - 144.4 fF
     - 0, 0
     - match

Extraction adds only capacitance and ngspice's mismatch has no gradient,
so a unit placed off its group's centroid passes DRC, LVS and the vref
row of each drawn cell. ``layout/centroids.py`` therefore checks the
placement in the written GDS, and pytest runs it after ``make``. It
flattens each cell, traces the nets from diffusion, tap and poly up to
met4, and sorts the units by what they reach: a pnp unit by its emitter's
port (e1, e2, e3, or vss for a dummy), a resistor unit by the segment it
lies on between two ports (b to e2 for R1, vref to t8 for R2's fixed part,
then t8 to t4 for T8 and so on to t1 to e3 for T1), and a pair finger by
its gate (ina or inb). Q2 and Q3 are then compared with Q1, R2 and the
four trim segments with R1, and the A fingers with the B fingers. Two
centroids match within 1 % of the cell's unit pitch. A lone unit can't
sit on the axis of a row with an even number of stripes, so T1 is
allowed half a pitch more. Swapping two neighbouring units of R1 and R2
moves R2 against R1 by 6 % of a pitch, swapping a T8 unit with a
neighbour of another group moves T8 by 12.5 %, and the planted layout
fault (Q1 one place to the left) moves Q2 by 5.006 um from Q1. The check
fails on a missing file or port label, a unit that reaches no port, a
segment that reaches a tap out of order, or a count other than 1, 8 and
2 (pnp), 20, 79, 8, 4, 2 and 1 (resistors) or two fingers a side. In the
GDS that ``make layout`` writes every offset is zero apart from float
rounding, because each group is placed symmetrically on the 5 nm grid.
The exceptions are T1, 0.945 um right of R1, and R2's fixed part, 0.012
um left of it.

Magic finds no tap on the substrate under the pair, so its extracted
netlist carries 82 fF from ``tail`` to an untied substrate node that
signoff ties to the bench's ground. The cell has no ``vss`` port, and LVS
matches without one. With the core extracted the phase margin moves a
little with the load (under 1 degree), which the schematic did not show.
We take the coupling between the interleaved tracks of R1 and R2 to be the
path and have not traced it further.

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
       ``a``, ``b`` and the output where the loop puts them (run twice, the
       second time at the solved output), and the drain voltage of M1
   * - ``decks/switches.sp``
     - the on-resistance of R2's four trim switches over temperature, all
       on at code 1000 and beside ``e3``; ``decks/res.sp`` ties the taps
       that code 0000 shorts, and the bench adds the three switches that
       are on at that code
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

An input difference reaches the output times K plus the shift of VBE3
with the current, about 8.70 + 1/ln 8 = 9.18. The bench gives 9.22, vid =
+24.7 uV at an amplifier gain of 373 and K = 8.698 against 2 R2 / R1 =
8.699 (the model bench in the signoff run at commit 24712d2). With the
drain resistors M3 and M1 see the same source-drain voltage, so the
output branch's ratio error of the earlier design (K = 8.685) is gone, and
with the transconductor's gate matched to the mirror's ``db`` rests on
``da``, so vid is small. The model agrees with the macro's sweep to 0.121
mV at tt (fresh-clone CI at commit 2c952cd). Against the settled sweep
it agreed to 0.128 mV at ss_cold and 0.093 mV at ff_hot (signoff sim of
the model at commit 597906d, before the preset), where the unsettled
sweep of the run at 24712d2 had read 0.618 mV at ss_cold.

Resistor coefficient restored
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

ngspice keeps the temperature coefficients of the res_xhigh_po heads but
holds each body at its tnom value. The bench reads the body model's tc1
expression, tc2 and tnom from the kit's resistor models, has ngspice
evaluate tc1 at the corner (-2.47e-3 at 2000 ohm/sq), and takes the
body's share of a unit (97.6 % at tt) from one unit and its head. Each
resistor is then scaled by 1 + share (tc1 dT + tc2 dT^2) and the loop is
solved again. R1 and R2 keep their ratio, so only the core current moves.
The drain resistors of M1 and M2 are res_xhigh_po too, so the bench runs
the branch sources once more with ``a`` and ``b`` moved by the change of
their drop, which puts the drains where the restored resistors would.
Without that step the estimate read 83.5 ppm/C at ss_cold, because the
flat drain resistors then dropped 15 % more at 85 C than R1's scaled
current allowed. With it the estimate is 34.7, 31.4 and 38.9 ppm/C at
tt, ss_cold and ff_hot (model bench at commit e9962a3, the run behind
``plot_tc.png``), against 36.2, 41.1 and 30.2 in ngspice. K = 8.7
was chosen where the worse of the two curves is lowest, and it stays
there.

The amplifier's bias resistor (``Xbr`` in topal_amp, res_xhigh_po 0.69
um) is not restored. Its coefficient moves the beta multiplier's current
and with it the amplifier's systematic offset over temperature, so every
restored figure (TC, yield before and after trim, the trimmed TC study)
understates the silicon TC, and the documents give them as "core
resistors only".

Yield before trim
~~~~~~~~~~~~~~~~~

The bench measures the kit's mismatch on 200 separate instances of each
matched unit, with the kit's mismatch switch on and each unit at its own
bias and at the grid temperature whose bias it gets: 474 uV for a pnp
unit's VBE, 1.99 % for a resistor unit, 0.64 % for a source unit and 965
uV for the amplifier's input offset at tt. 10,000 samples (fixed seed)
are built from unit draws (eight for Q2, two for Q3, 20 and 87 for R1 and
R2, one for each source), and each sample's curve is the nominal one
plus its deviations times the model's slopes, taken as secants over two
sigma. Full solutions of the first 100 samples differ from the
first-order curves by 0.78 mV at most (sigma 10.42 against 10.46 mV).

At tt the output sigma is 11.56 mV (model bench, signoff sim at commit
705efff), against 12.9 mV in the 50-sample transistor run of vref_spread
at the same commit (11.8 mV without sample 18, below). The amplifier's offset gives most of it
(965 uV at the input, times 9.22), and the pair's lvt fingers give most of
that, which is why four times the mirror area moved the spread so little.
In the model bench at commit e9962a3, 84.2 % of the samples lie inside
the typical window of 1.176 to 1.224 V, 93.2 % meet 60 ppm/C in ngspice
terms and 90.6 % with the resistor coefficient restored. An error of M2 acts twice, through the current ratio of Q1 and
Q2 and through the ratio of the output current to the core current, and
a pnp mismatch adds a PTAT term (about 13 ppm/C for one sigma), which sets
the worst sample's TC (105 ppm/C in ngspice terms).

Mismatch sample 18
^^^^^^^^^^^^^^^^^^

Sample 18 of the vref_spread run settles at 1.25249 V, 40.0 mV above the
nominal 1.21248 V, and takes the row's sigma to 12.9 mV (11.8 mV over the
other 49 samples). Both figures come from ``signoff sim signoff/topal.toml
vref --corner tt --samples 50`` at commit 705efff. The sample is a tail
draw of the kit's mismatch in two devices that push the output the same
way. The circuit is in its normal state.

We ran the sample again by hand from its run folder (``run.sp``,
``cells.spice`` and signoff's ``.spiceinit``, one thread), printed the
operating point and threshold draw of every device, and then put chosen
draws back to nominal. A MOS device's draw is its ``delvto``, which
``alter`` can set before the start-up. The pnp and resistor draws were
removed by zeroing the kit's matching constant of that device type in a
copy of its global parameters, so every other draw stays as it was. The
parts below add up to the whole within 0.1 mV. The model column solves
the model at 25 C with this sample's own deviations, read from the same
hand run, on the block runs of ``signoff sim signoff/topal.toml model
--corner tt`` at 705efff.

.. list-table:: Output shift of sample 18 at tt, 27 C, by device (hand runs of the signoff run folder at commit 705efff; model bench at 705efff)
   :header-rows: 1

   * - Devices
     - Draw in the sample
     - Transistors, mV
     - Model, mV
   * - Input pair and the rest of the amplifier
     - b-side fingers 2.12 and 2.18 mV lower in threshold, a-side 0.98
       and 0.54 mV higher, so an input offset of -2.71 mV (2.8 sigma of
       959 uV)
     - +25.0 (pair +24.4, mirror +0.8)
     - +24.9
   * - M2
     - threshold 2.92 mV higher (3.3 sigma of a 3 by 15 um pfet), so 2.0 %
       less current (3.2 sigma of 0.63 %)
     - +16.2
     - +15.8
   * - M1, M3a and M3b
     - within 0.7 sigma
     - -1.9
     - -1.8
   * - pnp units
     - VBE of Q1 +0.27 mV, of Q2 and Q3 -0.03 and -0.10 mV
     - +2.8
     - +2.6
   * - resistor units
     - R1 +0.73 %, R2 +0.35 % (both 1.7 sigma of their mean)
     - -2.0
     - -2.0
   * - start-up, drive limit, clamps, trim switches
     - as drawn
     - 0.00
     - not modelled
   * - all
     -
     - +40.0
     - +39.8

The pair's offset moves the input difference V(a) - V(b) to -2.67 mV,
against +0.03 mV nominal, and R1 then carries 59.8 mV instead of 56.2 mV,
so the core current rises 6 % (M1 535 nA, M2 524 nA, nominal 497 nA).
M2's low current raises both dVBE and the ratio of the output current to
the core current, which is why it weighs nearly as much as the pair.
Every MOS device sits in the region that it has in the nominal run and in
samples 17 and 19, and M1, M2 and M3 keep about 0.3 V above their
saturation voltage. The start-up is idle (``x`` at 21 mV, the preset
units carry nothing). The drive limit is idle too. ``limit`` sits 0.16 V
below ``vdd`` (0.14 V nominal), far short of the threshold of Xexcess,
and Xexcess and Xinject pass under 0.1 fA. Every clamp is off and leaks
0.2 pA at most.

Each way of reaching the state gives the same output. A DC operating
point in place of the start-up gives 1.25248 V, a 1 ms start-up averaged
over a further 100 us gives 1.25249 V, and KLU in place of Sparse gives
1.25249 V. The meter of the trim search (1.2556 V) and the 1 ms ramp at
ss_cold (1.2513 V) read the sample high as well (fresh-clone CI at commit
5e27e77, not rerun here). Note that a hand run needs signoff's
``.spiceinit``, because without ``ngbehavior=hsa`` the same seed draws
another sample (1.20225 V).

For samples 17 and 19 the model gives -1.4 and +5.6 mV against -1.5 and
+5.8 mV in the transistors. The model's output sigma is 11.56 mV, so
sample 18 lies 3.5 sigma out. Nine of the model's 10,000 first-order
samples lie 40 mV or more from nominal (3 above, the largest +44.9 and
-46.1 mV), and a 50-sample run holds one such sample about once in 20.
The seeds and the circuit stay as they are. A narrower tail would take
more area in the pair and in M2, since those two draws make up the
sample.

Yield after trim
~~~~~~~~~~~~~~~~

A trim code c sets R2 to 87 + c units plus the switches that are on, and
the drain chains switch with the same bits, so the sources' ratios hold
and the code moves only K. The model therefore scales each sample's PTAT
term K (dVBE - vid) by R2's ratio at its code, a step of 5.57 mV at 27 C
at tt (5.51 mV at ss_cold, 5.59 mV at ff_hot). The bench runs the
production trim on each of the 10,000 samples at 27 C: a reading at code
0000 through a 1 GOhm meter that draws 0.5 nA, ``code_for`` of that
reading, a second reading at the written code, and ``correction``. The
meter sees the output through R2 and Q3 (520 kOhm at tt, 598 kOhm at
ss_cold, 442 kOhm at ff_hot), so it reads 0.6 to 0.9 mV low, and trimmed
parts sit about 0.6 mV above 1.2125 V on average.

A PTAT step cancels a PTAT error at every temperature, but a constant
error E taken out at 27 C leaves E (1 - T / 300.15 K), a tilt of 2.75
ppm/C for each millivolt. The amplifier's offset is the constant part of
the spread (about 8.2 mV of 11.1 mV at tt), and the pnp, resistor and
source errors are the PTAT part. The trim therefore swaps the tilt of
the PTAT errors for that of the offset. Nearly every part lands within
0.5 % of the target, but the TC share in ngspice terms moves by a few
points either way, and with the coefficient restored it falls at tt and
ff_hot. The restored curves peak
at 50 to 60 C (the ngspice ones at 0 to 10 C), so they already lean one
way, and a tilt of that sign reaches 60 ppm/C first.

.. list-table:: Yield before and after trim (model bench, signoff sim at commit e4ad62b, ss_cold at d37f21c, which differs in a deck comment; 10,000 samples; shares in %, TC in ppm/C)
   :header-rows: 1

   * - Corner
     - Within 0.5 %, untrimmed / trimmed
     - 60 ppm/C in ngspice terms, untrimmed / trimmed
     - 60 ppm/C restored, untrimmed / trimmed
     - 99th percentile restored, trimmed
   * - tt
     - 41.86 / 99.99
     - 94.26 / 94.43
     - 90.97 / 87.74
     - 86.5
   * - ss_cold
     - 37.92 / 99.95
     - 82.61 / 90.26
     - 92.40 / 93.93
     - 76.7
   * - ff_hot
     - 44.15 / 100.00
     - 98.96 / 97.20
     - 88.62 / 82.84
     - 90.9

Only parts at an end of the code range can miss 0.5 % (0.13 % of the
parts at tt sit at an end, and 0.01 % miss). The trim_window row asks for 99.73 %, the share of a
three-sigma window, which the range and the step of the trim meet with
room. Both trim rows are stretch rows, since the specification sets no
trimmed figure and both come from the model.

Trimmed temperature coefficient (transistors)
---------------------------------------------

A part is trimmed once, at 27 C, and then lives with that code at every
temperature. ``benches/trim_tc.sp`` does this to one mismatch sample of
the whole macro. At 27 C and the run's supply it reads ``vref`` at code
0000, takes the code with the arithmetic of ``model/trim.py`` (target
1.2125 V, step 5.6 mV, halves rounded away from zero, clamped to -8..+7), applies it
and reads again, and steps one code further where the part still misses
the target by more than 6 mV. It then reads the output at eleven points
from -40 to 85 C at that code and prints the box TC (``tc_trimmed_ppm``).
The bench reads the transistor output directly, without the meter of the
production procedure, and the TC is in ngspice terms, as in tc.sp.

Each point is its own wake from zero: the supply rises in 1 us with
``pd_n`` low, the macro is enabled at 2 us, and the output must move by
under 0.05 mV over the last 10 us of 220 us and lie between 1.1 and 1.3 V.
We left tc.sp's ``optran`` because under mismatch it gave a failed or
false point (``vref`` from -1.37 to 2.82 V) in 8 of the first 41 tt
samples, and a supply switched on at once made 9 of 186 runs fail. Even
so, a wake at 1 us steps now and then stalls near 0.7 V or settles at a
false 1.51, 2.82 or -1.44 V, so such a point is woken again at 500 ns and
then 2 us, which the run counts in ``rewakes``. A false state can also
land inside the window (1.183 V at -40 C on a curve through 1.207 V at
-27.5 C, with the supply switched on at once), so
``benches/trim_tc_table.py`` refuses a sweep that bends by more than 1 mV
between neighbouring points. Settled curves bend by 0.34 mV at most.
Eleven points give the box TC of tc.sp's 26 to within 0.05 ppm/C on tt
samples 9 and 14 (codes -3 and -5).

``make trim-tc SIGNOFF_JOBS=3`` runs 50 samples at tt and 20 each at
ss_cold and ff_hot, at 1.8 and 1.62 V, and prints the table below. A run
that ngspice aborted or that printed no figure is counted as failed and
outside 60 ppm/C. A sample takes about 60 s on one thread, and the whole
set about an hour on three cores.

.. csv-table:: Trimmed TC under mismatch (make trim-tc with the deck of commit 13ce2f8: tt and ss_cold at 1.8 V in one run, ff_hot at 1.8 V and all of 1.62 V run again with TRIM_TC_CORNERS and TRIM_TC_SUPPLIES after the first run was stopped during ff_hot; table by benches/trim_tc_table.py at commit 0f28ff3 over those run folders; the deck rounded half a step up then, and now rounds it away from zero as model/trim.py does, which changes no code here since no reading fell on a half step)
   :header: "Corner", "Supply (V)", "Samples", "Failed", "Rewakes", "Codes", "Corrected", "Trimmed error (mV)", "TC min (ppm/C)", "TC median (ppm/C)", "TC max (ppm/C)", "Within 60 ppm/C"

   "tt", "1.8", "50", "0", "2", "-6 to +5", "0", "-4.75 to +2.57", "23.1", "37.9", "114.2", "82 %"
   "ss_cold", "1.8", "20", "0", "0", "-5 to +3", "0", "-3.27 to +2.22", "24.0", "39.3", "70.3", "85 %"
   "ff_hot", "1.8", "20", "1", "0", "-5 to +3", "0", "-2.94 to +2.73", "21.3", "33.1", "58.4", "95 %"
   "tt", "1.62", "50", "1", "0", "-5 to +5", "0", "-3.97 to +3.04", "23.6", "38.6", "117.5", "82 %"
   "ss_cold", "1.62", "20", "0", "1", "-6 to +3", "0", "-4.82 to +2.18", "25.1", "41.0", "86.1", "80 %"
   "ff_hot", "1.62", "20", "0", "2", "-5 to +3", "0", "-2.87 to +2.50", "21.2", "35.5", "61.9", "95 %"

Every part that misses 60 ppm/C was trimmed down, by 2 to 6 codes, and at
tt and ss_cold every part trimmed down by 3 codes or more misses. Most of the
untrimmed spread is the amplifier's offset (Yield before trim), which
moves the curve by a nearly constant amount, but the trim scales the PTAT
term, so a code moves the output by 5.6 mV at 27 C and 2.3 mV more at 85
C than at -40 C. A part trimmed back from an offset therefore gains a
tilt of about 15 ppm/C a code. At tt and 1.8 V the cold end sits 1.3 mV
above the hot end at code 0, 7.0 mV at -2 and 12.2 mV at -5 (means over
the parts at each code), and the peak moves from 10 C to -15 C. The code-0
curves already lean towards the cold end at tt and ss_cold, so positive
codes first straighten them (26.5 ppm/C median at +2) while negative
codes add to the lean. At ff_hot the code-0 curves lean the other way and
only one part misses (61.9 ppm/C at -4 and 1.62 V).

The two failed runs aborted in a wake with "timestep too small" in the
trim switches (ff_hot at 1.8 V, sample 9, at -15 C, and tt at 1.62 V,
sample 46, at -40 C). signoff voids such a run, and so does the table,
even though the deck's next wake settled.

The table was made on the circuits of commit 13ce2f8. The trim switches'
wider pfets, the clamps on ``e2`` and ``e3`` and the drive limit's new
copy came after it and move the trim steps by under 0.05 mV and the
settled output by under 0.02 mV, and ``make trim-tc`` was not run again
on them.

The model's production trim over 10,000 samples (fresh-clone CI at commit
5e27e77) gives 92.7 % of trimmed parts within 60 ppm/C in ngspice terms
at tt, 88.3 % at ss_cold and 95.9 % at ff_hot. The transistor samples at
1.8 V give 82 %, 85 % and 95 %. At ss_cold and ff_hot the two agree
within the spread of 20 samples (about 8 points for one sigma); at tt
the transistor share lies about two sigma of a 50-sample share (5.4
points) under the model's. Both show the same mechanism: the parts that
miss were trimmed down by several codes, and the tilt of 15 ppm/C a
code in the transistor curves matches the model's 2.75 ppm/C a
millivolt. Why more tt parts miss at transistor level (the model's
untrimmed curve shape, or its offset share of the spread) is not
investigated; the stretch row trim_tc_yield stays missed on either
count.

Planted faults
--------------

Each planted fault is a patch under ``tests/faults/`` that signoff applies
to a copy of the project, and each must make its row fail.

.. list-table::
   :header-rows: 1

   * - Fault
     - The slip
     - Caught by
   * - cc_small
     - Cc entered as 8 by 8 um, a hundredth of its area
     - loop_pm (about -25 deg at tt)
   * - m3b_length
     - M3b entered with a 12 um channel, so the output branch carries
       about 12 % more than twice the core current; the model's branch run
       sees the same slip and moves with it
     - vref_typical (1.277 V at tt)
   * - preset_on_bz
     - The switch that joins the preset's replica diode to ``db`` has its
       gate on the bias-alive sense ``bz`` in place of ``x``, so the
       replica stays on ``db`` after the hand-over and the first stage
       can't hold its output where the loop needs it
     - vref_typical (0.828 V at tt, signoff sim vref on a patched copy at
       commit 58b57ff)
   * - seq_en_sync_clear
     - A low ``en`` clears the sequencer only on a clock edge
     - logic_bench (3883 failures)
   * - pnp_q1_off_centre
     - Q1 one place to the left in the pnp array
     - the layout test (Q2's centroid 5.006 um from Q1's)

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
antenna violation (signoff sim flow at commit b01cd17). The clear from
``en`` and ``rst_n`` is timed as a reset path: both inputs get the same 0
to 500 ns budget against ``clk`` as the other ports, with no false path,
so the release is checked as recovery and removal at every flop. The
worst removal slack is 0.45 ns at fast (``en`` to ``count[5]``), read in an
OpenROAD session on the final design outside the flow.

CI time
-------

Most of CI is the spec stage of ``signoff/topal.toml``, and most of that
is ngspice stepping through transients. When a ``tran`` line gives no
maximum step, ngspice takes the smaller of the step and a fiftieth of the
run, so ``tran 20n 860u`` takes at least 43,000 time points, most of them
on a flat output. Each deck now steps at what it measures. We tried each
new step against the old one at the bench's worst points and kept it only
where the figures moved by less than they need to resolve (about 0.2 mV
of overshoot, 0.2 us of wake time and 0.1 mV of output). Two decks were
also longer than their measures need. The start-up deck now ends 250 us
after its ramp, since its slowest case (a 10 us ramp at ss_cold with 10
pF) is within 0.05 mV of its final value 120 us after the ramp, and the
wake deck ends at 200 us, since READY rises about 98 us after ``en`` and
the flat check needs the last 50 us.

A wake costs about the same whatever the step. After ``pd_n`` rises, the
start-up and its hand-over to the loop take about 1200 time points in 2
us with about 14 Newton iterations each (wake_pd at ff, 85 C, 1.62 V, 1
pF), and this stretch sets the run time of wake_pd, wake and line at the
fast corner. The same stretch is sensitive to the step. The overshoot of
a 100 us ramp at ff, 85 C, 1.98 V with 1 pF read 22.38 mV with 50 ns
steps, 22.45 mV with 100 ns, 24.35 mV with 200 ns and 27.76 mV with 1 us,
and Gear, trtol = 1 or reltol = 1e-4 did not bring the coarse steps back
(28.6 to 36.1 mV with 1 us). The start-up deck therefore keeps 100 ns for
the 10 and 100 us ramps and steps a 1 ms ramp at 200 ns. A 1 ms ramp read
the same with 1 us steps at tt with 1 pF (15.445 against 15.434 mV), but
not at ss_cold with 1 pF (1.639 mV with 100 ns, 1.661 with 200 ns, 1.869
with 500 ns and 2.028 with 1 us). With 100 ns steps
the wake time of wake_pd at ss_cold with 10 pF moved by 0.49 us, so both
wake decks step at 50 ns.

.. csv-table:: Decks before and after, at their worst points (figures from signoff sim at -j 1 on the working tree between commits c68399e and 0c0c032; run times are the wall clock of ngspice on the run.sp and .spiceinit that signoff wrote, the old and the new deck run side by side at one thread each)
   :header: "Deck", "Before", "After", "Point", "Figures before", "Figures after", "Run (s)"

   "vref", "``tran 50n 150u uic``", "``tran 500n 150u uic``", "tt; ss_cold", "vref 1.212333 V; 1.210831 V", "1.212333 V; 1.210831 V", "7.6 to 1.8; 8.7 to 2.3"
   "power", "``tran 50n 300u``", "``tran 500n 300u``", "ff_hot; tt", "idd_on 5.1153 uA, idd_pd 0.12089 nA; 0.062835 nA", "5.1153 uA, 0.12092 nA; 0.062822 nA", "39.6 to 2.4; 16.3 to 2.1"
   "startup", "``.tran 100n {ramp + 400u}``", "``.tran {max(100n, ramp/5000)} {ramp + 250u}``", "ff_hot, 1.98 V, 85 C, 100 us, 1 pF", "overshoot 22.448 mV, vref 1.2083 V", "22.448 mV, 1.2083 V", "16.5 to 11.1"
   "", "", "", "ss_cold, 1 ms, 10 pF", "overshoot 0.113 mV, vref 1.2108 V", "0.111 mV, 1.2108 V", "36.2 to 16.6"
   "", "", "", "ss_cold, 1 ms, 1 pF", "overshoot 1.639 mV, vref 1.21083 V", "1.661 mV, 1.21083 V", "35.8 to 19.7"
   "", "", "", "ff_hot, 1.98 V, 85 C, 1 ms, 1 pF", "overshoot 8.565 mV, vref 1.20829 V", "8.562 mV, 1.20829 V", "34.1 to 13.2"
   "", "", "", "ss_cold, 10 us, 10 pF", "overshoot 0, vref 1.2108 V", "0, 1.2108 V", "10.6 to 7.5"
   "wake_pd", "``tran 20n 160u``", "``tran 50n 160u``", "ff_hot, 1.62 V, 85 C, 1 pF", "overshoot 24.452 mV, dip 1.290 mV, wake 17.965 us", "24.561 mV, 1.303 mV, 18.002 us", "68.2 to 55.7"
   "", "", "", "ss_cold, 1.62 V, -40 C, 10 pF", "wake 69.708 us", "69.839 us", "25.1 to 9.9"
   "wake", "``tran 20n 300u``", "``tran 50n 200u``", "ff_hot, 1 pF", "overshoot 20.005 mV, dip 0.998 mV, wake 20.269 us", "20.075 mV, 1.002 mV, 20.271 us", "127.3 to 78.1"
   "", "", "", "ss_cold, 10 pF", "wake 71.214 us, ready 97.502 us, error 0.0139 %", "71.325 us, 97.502 us, 0.0141 %", "86.7 to 47.8"
   "line", "``tran 20n 860u``", "``tran 100n 860u``", "ss_cold, 1 pF", "deviation 6.169, 20.534 and 6.692 mV, dc_shift 0.28594 mV", "6.190, 20.499 and 6.776 mV, 0.28594 mV", "97.1 to 25.3"
   "", "", "", "ff_hot, 85 C, 1 pF", "deviation 4.455, 20.699 and 7.002 mV, dc_shift 0.60255 mV", "4.462, 20.659 and 7.054 mV, 0.60255 mV", "158.3 to 91.9"
   "tc", "``optran`` of 100 us, ``dc temp``", "200 us wake and 20 us run a point", "tt; ss_cold; ff_hot", "36.2176; 41.1169; 30.2224 ppm/C", "36.2174; 41.1157; 30.2224 ppm/C", "62.6 to 44.8; 66.9 to 46.0; 57.9 to 40.4"

A lone run's time moved by up to 30 % from one run to the next on the
shared machine, which is why the table times old and new side by side.
One signoff sim run adds 2 to 3 s to the ngspice time. The line at
ss_cold, the start-up at ss_cold with a 1 ms ramp and 1 pF and the
start-up at ff_hot with a 1 ms ramp were compared on copies of one
signoff run with only the ``tran`` line changed.

The tc bench wakes the macro for 200 us at each temperature (``optran``
with 500 ns steps) and then runs 20 us from that operating point. It
prints how far the output moved over the last 10 us of each point, and
the largest as ``moved_mv``, and gives no figures where a point moved
more than 0.05 mV. At the three corners no point moved more than 0.4 uV.
With the old 100 us wake in a scratch copy of the ss_cold run, the -40 C
point still moved 0.117 mV (and -35 and -30 C 0.079 and 0.058 mV), and
the bench refused the sweep. With KLU in place of Sparse (a scratch copy
with ``.option klu``) the settled sweep at ss_cold read the same 41.1157
ppm/C. The old bench read that point 0.7 mV low
(1.2101 against 1.2108 V), but tc_ppm hardly moved, because the curve's
extremes lie near 5 C and at 85 C. The model bench sweeps the macro the
same way and stops on a point that moves more than 0.05 mV. Its
agreement_mv at ss_cold reads 0.128 mV (signoff sim model at ss_cold on
the working tree at 597906d), where the signoff run at 24712d2 read
0.618 mV against the unsettled -40 C point; at ff_hot it reads 0.093 mV.

The model bench took 391 s at tt and now takes 180 s (signoff sim at -j
1, each beside one other run). Its gate and amplifier grids step at 5 mV
and 20 uV, where they stepped at 1 mV and 10 uV. The model interpolates
linearly between grid points, and the coarser grids moved its curve at tt
by 2 uV at most and the loop's input difference by 0.05 uV (24.703 to
24.659 uV). The three branch runs now take about 12 s each against 55 s,
and the amplifier run 31 s against 64 s. agreement_mv moved from 0.11485
to 0.12119 mV at tt, because the macro's own sweep is now settled
(tc_transistors_ppm 36.218 to 36.217), while noise_uv (42.423), the
sigmas and the yield figures kept their values. The mismatch run keeps
its 200 copies of each unit in one deck and now saves only the vectors it
writes. It still takes about 50 s at tt. ngspice spends about 20 s of it
expanding the 1000 subcircuit instances, which grows faster than the
count (1.6 s for 50 copies), but split decks would draw other mismatch.
The rest is gmin stepping. With ``itl1 = 400`` Newton alone converged at
tt in 340 iterations (45 s against 64 s on a scratch copy, the same
values to the last digit written), but not at ff_hot, where the failed
iterations cost 20 s more than they saved, so the limit stays at its
default.

.. csv-table:: Spec stage of signoff/topal.toml by count (seconds a run from the tables above; loop and psrr unchanged, from one signoff sim run each; logic and flow not counted)
   :header: "Bench", "Runs", "s a run before", "s a run after", "CPU s before", "CPU s after"

   "vref", "51", "7.6", "1.8", "386", "91"
   "tc", "3", "62.5", "43.7", "187", "131"
   "power", "2", "27.9", "2.2", "56", "4"
   "loop", "6", "3.7", "3.7", "22", "22"
   "psrr", "3", "4.0", "4.0", "12", "12"
   "startup, 1 ms ramp", "49", "35.3", "16.5", "1731", "809"
   "startup, 100 us ramp", "24", "16.5", "11.1", "396", "265"
   "startup, 10 us ramp", "24", "10.6", "7.5", "255", "181"
   "wake", "6", "107.0", "63.0", "642", "378"
   "wake_pd", "24", "46.6", "32.8", "1119", "786"
   "line", "12", "127.7", "58.6", "1533", "703"
   "model", "3", "391.0", "248.3", "1173", "745"
   "all", "207", "", "", "7511", "4128"

The model's old time was taken at tt only and counted for all three
corners; its new time is the mean of 180 s at tt, 322 s at ss_cold and
243 s at ff_hot (signoff sim at -j 1, two runs at a time). At ss_cold its
mismatch run takes 166 s of the 322, most of it gmin stepping. By count
the spec stage drops from 7511 to 4128 CPU seconds, or from 939 to 516 s
on 8 cores. The fresh clone's spec stage took 1241 s, 1.3 times the count
before, since the count leaves out the logic bench and the flow and
assumes the runs pack perfectly onto 8 cores, so we expect about 680 s. A wake_pd run now costs 33 s on average over its two worst points
(10 to 56 s) and a wake run 63 s, which is what each further wake run
adds.

The faults stage was almost all kick_unbounded, which reran
wake_overshoot's 24 points on the patched circuit, one run after another
(about 870 s in the fresh clone). At tt, 1.98 V, -40 C and at ff_hot,
1.62 V, 85 C with 1 pF a run took 22.1 and 54.8 s with the old deck and
11.8 and 37.9 s with the new one (signoff sim at -j 1 on a patched copy of
the working tree). The kick is gone with the preset, and the start-up
fault that replaced it, preset_on_bz, is aimed at vref_typical, one run
of about 3 s at tt. cc_small reruns loop_pm (6 runs of 3.7 s) and
m3b_length reruns vref_typical.

A fresh clone's ``.ci/run`` (``git clone`` of commit 2c952cd with an
empty HOME and a plain system PATH, 8 cores) took 1330 s, 22 min 10 s,
against 36 min 48 s before. The spec stage of ``signoff/topal.toml``
took 1262 s and its faults stage 26 s, and the build, pytest and the
three drawn-cell configurations took the remaining 42 s. The spec stage
is about twice the count above, because its last runs were two mismatch
samples of the 1 ms ramp at ff_hot with 10 pF (samples 4 and 7), each of
which took about a quarter of an hour. Each spends some 28,000 time
points between 290 and 300 us, where the supply passes 0.58 V and the
power-down buffer switches, stepping at 0.1 to 0.2 ns on ringing of a
few nV in the body-resistance nodes of the clamps, and then finishes
normally (17.61 and 13.76 mV over, 1.2134 and 1.2073 V). The other
samples take about 16 s.

With the trim, the fresh-clone CI at commit 5e27e77 took 3231 s (53 min
51 s), against 22 min 10 s at commit 2c952cd and the 30 minutes that CI
aims at. The spec stage took 2967 s and the faults 209 s (trim_bits_swapped
reruns the trim bench at the three corners). Three of the eight cores ran
another sweep of mismatch samples during the whole run, so the times are
long by up to about a third, but even so the spec stage spent about 17,000
core-seconds by its run folders' times: start-up 3260 s in 57 runs, the
model bench 3217 s in three, line 1658 s, wake_pd 1489 s, re-enable 1421 s,
wake 1401 s and the production trim about 2200 s in 40 samples. The two 1
ms mismatch samples that took a quarter of an hour each before now finish
in about a minute, and the 40 start-up mismatch samples ran last. CI is
listed as over its time in ``signoff/pending``; the production trim's
samples (about 60 s each after the sine clock) and the start-up samples
are where time can still be taken.

The fresh-clone run of the final tree at commit f5f04dd took 2138 s (35
min 38 s), with 1820 s in the spec stage and 266 s in the faults stage.
By its run folders' file times (the first to the last file of each run)
the spec stage spent about 14,570 core-seconds on 8 busy cores: start-up
5211 s in 97 runs (3409 s of them
in the 40 mismatch samples of ``startup_spread``), the production trim
2284 s, the model bench 1706 s, wake_pd 1649 s, line 958 s, re-enable 846
s and wake 840 s.

Almost all of it is Newton iterations on the whole macro. Each iteration
loads 193 res_xhigh_po units, whose bodies are behavioural resistors, and
costs about 7 ms on one thread here, so a deck's time follows its
iteration count. Most decks step at their maximum step throughout. The 1
ms ramp at ff_hot took 6261 time points in 1.25 ms, none rejected, with
2.1 iterations each (13,058 in all), which is exactly the 200 ns step.
Shorter runs and longer steps are therefore what pays, and we took them
only where the figures had settled or the step did not matter:

* The 1 ms ramp with 10 pF steps at 500 ns. With 1 pF it keeps 200 ns,
  since 500 ns moved the overshoot at ss_cold with 1 pF by 0.23 mV in the
  earlier round above. All
  40 samples of ``startup_spread`` run at 10 pF.
* The start-up runs end 200 us after a 10 or 100 us ramp and 100 us after
  a 1 ms ramp, where they ended 250 us after. Over the 97 waveforms of the
  fresh-clone run, cut short at those times, the 50 us average moved by
  0.0074 mV at most (ss_cold sample 6, still rising slowly after the 1 ms
  ramp), against 0.42 mV if the 1 ms ramp ended 75 us after.
* wake_pd ends at 100 us with 1 pF and keeps 160 us with 10 pF. Over its
  45 waveforms cut at 100 us, every 1 pF run moved by 0.0043 mV and 0.001
  us at most, while 9 of the 12 runs with 10 pF failed the flat check.
* The wake bench's clock is a sine squared by the kit inverter, as in the
  production trim, where it was a PWL source whose four corners a period
  each forced a breakpoint. The old run took 10,127 time points in 200 us
  at ff_hot with 1 pF and the new one 3150 in 150 us. The run ends at 150
  us, since READY rises at 117.5 us, and the six waveforms of the
  fresh-clone run cut at 150 us moved no figure by more than 0.001 (mV, us
  or %).
* The line bench holds each supply level for 60 us after its edge, where
  it held 120 us. After every edge the output was back within 10 uV of its
  settled value in 36 us at most (ss_cold with 10 pF), and the first level
  keeps 120 us for the wake, which needs 99 us.
* The re-enable bench gives each wake 100 us, where it gave 120 us. Every
  corner is within 10 uV of its final value 45 us after ``pd_n`` rises,
  and the script needs the 1 % band (43 us at ss_cold, 1.62 V, -40 C) and
  then 50 us of flat output. Its wakes run at reltol = 1e-5 and take most
  of its iterations, so it gains only 8 %.
* The model solves the loop's residual at every gate voltage of the grid
  in one array operation before the root search, where it called the
  residual once a gate voltage. The points are the same to the last bit
  (4680 solutions at three corners with mismatch, compared one by one),
  and the Python part of the bench dropped from 34.5 to 3.5 s at tt under
  the profiler. The gaps of about 70 s before ``amp.sp`` and before
  ``corner.npz`` in the tt folder are the first two branch runs, whose
  files the third overwrites.

The figures before come from the fresh-clone run at commit f5f04dd. The
figures after come from signoff sim at -j 2 on the working tree that
became commit 56e6454 (``signoff sim signoff/topal.toml startup --corner
ff_hot --samples 20``, the same at ss_cold, ``wake`` at the three corners,
``wake_pd --corner ff_hot --at vdd=1.62 --at temp=85 --at cload=1p``,
which also runs its 20 samples and code 0111, and ``line`` and
``reenable`` at the three corners). The run times are the wall clock of
ngspice on the run.sp of each, old and new side by side at one thread
with the fresh-clone run's .spiceinit.

.. csv-table:: Decks before and after at their worst points (figures from the fresh-clone run at f5f04dd and from signoff sim on the tree of 56e6454, but tt with 10 pF from the fresh-clone run.sp with the new tran line, run by hand; run times side by side at one thread)
   :header: "Deck", "Change", "Point", "Figures before", "Figures after", "Run (s) before", "Run (s) after"

   "startup", "1 ms ramp with 10 pF at 500 ns (was 200 ns), end 100 us after the ramp (was 250 us)", "ff_hot, sample 7", "vref 1.20294 V, overshoot 10.297 mV", "1.20294 V, 10.304 mV", "58.9", "20.0"
   "", "", "ss_cold, sample 6", "vref 1.19869 V, overshoot 0", "1.19868 V, 0.007 mV", "44.2", "18.6"
   "", "", "tt, 10 pF", "vref 1.21248 V, overshoot 14.659 mV", "1.21248 V, 14.557 mV", "", ""
   "", "", "ff_hot, 10 pF", "vref 1.20847 V, overshoot 8.449 mV", "1.20847 V, 8.455 mV", "", ""
   "", "1 ms ramp with 1 pF: end 100 us after the ramp", "ss_cold, 1 pF", "vref 1.21153 V, overshoot 5.8 mV", "1.21153 V, 5.8 mV", "", ""
   "", "10 and 100 us ramps: end 200 us after the ramp (was 250 us)", "ff_hot, 1.98 V, 85 C, 100 us, 1 pF", "vref 1.20847 V, overshoot 15.798 mV", "1.20847 V, 15.797 mV", "39.4", "30.2"
   "", "", "ss_cold, 1.62 V, -40 C, 10 us, 10 pF", "vref 1.21153 V, overshoot 0", "1.21153 V, 0", "", ""
   "wake_pd", "``tran 50n 160u`` with 1 pF ends at 100 us", "ff_hot, 1.62 V, 85 C, 1 pF, sample 5", "overshoot 12.9944 mV, dip 0.0003 mV, wake 13.6732 us", "12.9936 mV, 0.0004 mV, 13.6729 us", "40.6", "26.4"
   "", "", "ff_hot, 1.62 V, 85 C, 1 pF", "overshoot 13.1284 mV, wake 14.1185 us", "13.1276 mV, 14.1182 us", "", ""
   "wake", "sine clock in place of the PWL clock, ``tran 50n 150u`` (was 200 us)", "ff_hot, 1 pF", "vref 1.20847 V, wake 11.384 us, ready 97.502 us, error 0.0001 %", "1.20848 V, 11.423 us, 97.561 us, 0.00004 %", "145.4", "50.4"
   "", "", "ss_cold, 10 pF", "vref 1.21153 V, wake 55.401 us, ready 97.502 us, error 0.0011 %", "1.21153 V, 55.418 us, 97.563 us, 0.0011 %", "140.9", "38.5"
   "", "", "tt, 10 pF", "wake 39.323 us, ready 97.501 us", "39.394 us, 97.531 us", "", ""
   "line", "60 us after each edge (was 120 us), ``tran 100n 504u`` (was 860 us)", "ss_cold, 10 pF", "deviation 2.0366, 4.4093 and 1.6970 mV, dc_shift -0.3223 mV", "2.0369, 4.4099 and 1.6970 mV, -0.3228 mV", "71.5", "48.1"
   "", "", "ff_hot, 85 C, 1 pF, code 0111", "deviation 4.2756, 21.3049 and 8.1336 mV, dc_shift 1.0652 mV", "4.2751, 21.3051 and 8.1337 mV, 1.0653 mV", "", ""
   "reenable", "100 us a wake (was 120 us), ``tran 100n 310.3u`` (was 370.3 us)", "ss_cold, 1.62 V, -40 C", "wake 23.977 and 24.424 us, overshoot 5.495 and 5.457 mV", "23.976 and 24.424 us, 5.495 and 5.457 mV", "56.9", "54.1"
   "", "", "ff_hot, 1.62 V, 85 C", "overshoot 13.100 and 13.144 mV, dip 0.012 and 0.0001 mV", "13.101 and 13.148 mV, 0.012 and 0.0001 mV", "", ""
   "model", "loop residual over the gate grid as one array", "tt", "48 figures (agreement_mv 0.12725, noise_uv 42.4352, trim_tc_yield_pct 86.33)", "the same 48 figures", "633.4", "597.9"

The mismatch samples were all rerun: the 40 of
``startup_spread`` kept every output to its printed 1e-5 V but for six
samples at ss_cold that moved by 0.01 mV in the last digit, and the 20 of
``wake_overshoot_spread`` moved by 0.0012 mV at most. The wake bench's
READY moved by up to 0.067 us, since the sine crosses the inverter's
threshold a few tens of nanoseconds from the PWL edge. Its dip at ff_hot
with 1 pF, which no row judges, read 2.534 mV with the PWL clock, 2.389
mV with the sine and 2.363 mV in wake_pd at the same point without a
clock, so the old figure came from the finer steps that the clock's
breakpoints forced. Line and re-enable at tt were rerun as well and moved
by 0.0002 mV and 0.0021 mV at most. The start-up runs at tt were not
rerun through signoff (their fast ramps were checked on the fresh-clone
waveforms and the 1 ms ramp with 10 pF by hand), and neither was the
model at ss_cold and ff_hot, where the same Python runs on other block
tables.

What we left alone, with the reasons:

* The production trim (about 57 s a sample under load, 40 samples) takes
  5.3 Newton iterations a time point (16,512 in 3109 points for sample 1
  at tt), against 2.1 in the start-up runs. The step is not what costs:
  the clock's 514 edges add only about one time point each, so the extra
  iterations come with the edges themselves, where the kit inverter swings
  rail to rail within a step and the bridges and the co-simulated
  sequencer take their events (the wake bench shows the same, about 20
  iterations an edge). ngspice also lowers trtol to 1 for the whole
  circuit when it holds XSPICE devices, but keeping 7 (``set xtrtol=7``)
  saved only 6 % of the iterations here and 1.4 % in the wake bench, and
  500 ns steps gave 999 rejected points and a run 27 % longer. The deck is
  unchanged, and its readings (2 us averages at 128 and 255 us) stay where
  the procedure puts them.
* The model's branch runs take about 95 s each at tt (three a corner).
  The sweep needs 15.4 Newton iterations a point (128,868 for 8346
  points), and a lone operating point takes as many from zero as from its
  neighbour's solution, so the drain chains of 38 behavioural resistor
  units converge slowly wherever the sweep starts. A narrower gate range
  or looser tolerances would move the printed figures in their sixth
  digit, so the runs are unchanged.
* The 10 and 100 us ramps keep their 100 ns step. On copies of the
  fresh-clone run.sp with 200 ns, the overshoot moved by up to 0.37 mV
  (15.798 to 15.423 mV with a 100 us ramp at ff_hot, 1.98 V, 85 C and 1
  pF, and 12.902 to 13.211 mV with a 10 us ramp at ff_hot, 1.62 V, 85 C).
* The tc bench and the model's own temperature sweep wake the macro for
  200 us at each of 26 temperatures, since 100 us left the -40 C point at
  ss_cold moving by 0.117 mV (see above).
* Releasing the step once a start-up had settled does not work. We let a
  start-up run at its step until 80 us after the ramp and then lifted the
  limit (``stop when``, ``set nostepsizelimit`` and ``resume``, which makes
  ngspice take a fiftieth of the run as its largest step). With a 100 us
  ramp at ff_hot, 1.98 V, 85 C and 1 pF the run took 4204 iterations
  against 6600 and read within 0.001 mV, but with a 10 us ramp at ss_cold,
  1.62 V, -40 C and 10 pF, where the output is still creeping up at that
  time, the long steps threw the macro into a false state at 0.527 V (660
  mV over). No deck uses it.

.. csv-table:: Spec stage of signoff/topal.toml in core-seconds (before: the fresh-clone run at f5f04dd by its run folders' file times on 8 busy cores; after: the same times scaled by the ratio of Newton iterations, new against old, at the bench's timed point above, by the ratio of time points for the 10 us ramps and the 1 ms ramp with 1 pF, and by the side-by-side wall clock for the model; logic and flow not counted)
   :header: "Bench", "Runs", "Before", "Scale", "After"

   "startup, mismatch samples at ff_hot", "20", "2137", "0.380", "812"
   "startup, mismatch samples at ss_cold", "20", "1272", "0.376", "478"
   "startup, 1 ms ramp, 10 pF", "6", "294", "0.37", "109"
   "startup, 1 ms ramp, 1 pF", "3", "175", "0.88", "154"
   "startup, 100 us ramps", "24", "768", "0.87", "667"
   "startup, 10 us ramps", "24", "565", "0.81", "458"
   "trim_search", "40", "2284", "1", "2284"
   "model", "3", "1706", "0.944", "1610"
   "wake_pd, 1 pF", "33", "1289", "0.68", "875"
   "wake_pd, 10 pF", "12", "360", "1", "360"
   "line", "14", "958", "0.61", "581"
   "reenable", "12", "846", "0.92", "778"
   "wake", "6", "840", "0.38", "323"
   "tc, vref, trim, loop, power, psrr", "74", "1073", "1", "1073"
   "all", "291", "14567", "", "10562"

By count the spec stage drops from 14,567 to about 10,560 core-seconds,
by 27 %. Since the stage keeps the 8 cores busy, we expect it to take
about 1320 s in place of 1820 s, and the fresh-clone CI about 1640 s (27
min 20 s) with the faults stage and the build unchanged. The whole CI was
not run for this estimate.

Two fresh-clone runs of ``.ci/run`` followed (empty HOME, plain system
PATH, 8 otherwise idle cores). At commit ddf2deb it took 1630 s (27 min
10 s, spec 1364 s, faults 211 s), close to the estimate, and at commit
98701c2, with the drive limit's new copy and the vref and tc decks'
second wakes, 1755 s (29 min 15 s, spec 1484 s, faults 214 s). Every
bench took 10 to 15 % longer in the second run by its run folders' file
times (start-up 2398 against 2770 core-seconds, model 1651 against 1916),
no deck needed a second wake there, and no other job ran, so we read the
difference as the machine's own spread. That leaves CI under its 30
minutes by 45 s in the slower run, which is thin: the production trim's
40 samples (about 2300 core-seconds) are now the largest single cost.
A third run, on commit 11a41c3 (the same circuits and decks as 98701c2,
with documents and plots only changed), took 1696 s (28 min 16 s, spec
1389 s, faults 251 s), every configuration SIGNOFF PASS.
A fourth, on commit cae12fc (the same circuits and decks, documents
only), took 2047 s (34 min 7 s, spec 1698 s, faults 278 s), every
configuration SIGNOFF PASS and every figure as at 98701c2, but over the
30 minutes. By its run folders' file times the production trim took
3170 core-seconds, start-up 3058 and the model 2284 (about 2300, 2770
and 1916 at 98701c2), and no other job ran, so the machine's spread
alone now takes CI past its aim. The CI time stays open in ``signoff/pending`` (ci_time).

Design failures
---------------

Each failure met on the way, with its cause and fix. The run names where
it was seen.

.. list-table::
   :header-rows: 1
   :widths: 20 34 34 12

   * - Failure
     - Cause
     - Fix
     - Run
   * - Re-enable after 300 ns of power-down stops at ss, 1.62 V, 85 C
       (timestep too small at the drain chains)
     - The tail had no clamp and still sat at 0.42 V when ``pd_n`` rose.
       It fell on while the bias started and took ``a`` and ``b`` to
       -0.12 V through the pair, where res_xhigh_po stalls ngspice; after a
       long power-down the same fall took them to -0.05 V
     - Tail clamp on ``hold``, the inverse of ``bz``, so it holds until the
       bias runs
     - reenable at ss_cold, 1.62 V, 85 C, 1 pF, circuits of c68399e
   * - Wake after 300 ns 1.5 us slower and 1.5 mV lower in overshoot than
       after a long power-down, once the tail was clamped
     - The new clamp on ``da`` pulled the mirror gates down in 40 ns, and
       the channel charge of the lower mirror devices drove ``da_low`` and
       ``db_low`` to -0.33 V, where they stay for milliseconds
     - Clamps on ``da_low`` and ``db_low`` in topal_amp; wakes then agree
       within 0.01 us and 0.01 mV
     - reenable at ss_cold, 1.62 V, 85 C, 1 pF, working tree before cf36fb5
   * - ``db`` at 0.20 V and, with 10 pF, ``vref`` at 0.45 V 300 ns after
       ``pd_n`` fell; with 10 pF the wakes after 300 ns and 5 us took 36.2
       and 48.8 us
     - 0.42 by 1 um clamps against Cc and the load
     - 1.5 by 0.5 um clamps on ``db`` and ``vref``
     - reenable at ss_cold, 1.62 V, 85 C, 1 and 10 pF
   * - ``a``, ``b`` and ``vref`` 3 to 9 mV and ``b`` and ``e2`` down to
       -6.5 mV below ``vss`` for about 3 us after a wake
     - Each clamp's channel charge, let go as ``pd_n`` rises, and the fall
       of the unclamped ``e3`` coupling through the resistor row into R1
     - Clamps on ``e2`` and ``e3``, charge dummies on the clamped resistor
       nodes; at most 0.33 us below -1 mV over five edges
     - reenable at ss_cold, 1.62 V, 85 C, 1 pF, circuits of 0e45d08
   * - ``a`` at -77 mV for 30 ns as the macro powers down
     - The clamped tail, ``da`` and ``db`` fall within 30 ns and the pair's
       gates pull ``a`` and ``b`` against their clamps
     - Tail clamp at 2 um length, clamps on ``a`` and ``b`` at 0.84 um
       (-31 mV)
     - reenable with inner nodes, ss_cold, 1.62 V, 85 C
   * - Re-enable stops on the first falling edge at tt, 1.98 V, 85 C
       (timestep too small in R2)
     - 1 ns edges on ``pd_n`` under reltol 1e-5
     - 5 ns edges into the inverters
     - reenable sweep at 5813cf5
   * - Wake overshoot at ff, 1.62 V, 85 C reads 16.1 to 24.4 mV with the
       step
     - ngspice's default reltol with the largest step at the ``tran`` step
     - reenable deck at reltol 1e-5 and 100 ns, 0.05 mV from a 5 ns step
     - reenable at ff, 1.62 V, 85 C
   * - Wake dips to 0.75 V at 1.98 V and -40 C
     - The long-stack kick grew with the supply past the diode current,
       the loop wound ``db`` down, and the core was unfed when the kick
       ended
     - Kick copied from the bias, a fixed fraction of the diode current
     - wake_pd sweep, working tree after d159fdd
   * - ``db`` winds up in a supply ramp once M1 and M2 share M3's
       headroom (120 mV over at tt)
     - The loop asks for current that the starved sources can't give
     - Drive limit on the second stage, which injects into ``da``
     - startup, 1 ms ramp
   * - False operating points with a resistor chain at tens of kV
     - ngspice can solve a res_xhigh_po chain hanging off a PMOS drain at a
       voltage where the kit's model turns negative (vref 0.60 V at
       ss_cold, 0.72 V at tt and -40 C)
     - A minimum n-diffusion junction to ``vss`` on each new drain net
     - psrr at ss_cold, startup at tt
   * - vref of the drawn-cell configurations at -2.36 and 3.19 V at ff_hot
     - The vref deck's DC operating point landed on a false solution of
       the drain resistor chains, with one drawn cell extracted and the
       rest schematic
     - The deck starts from zero with ``pd_n`` low (``uic``) and wakes the
       macro at 2 us, as the wake bench does; 1.2083 V at ff_hot
     - fresh-clone CI at 9d9558c
   * - Model bench stops on a rising amplifier transfer
     - Where the amplifier saturates or the drive limit holds ``g``, the
       transfer is flat and ngspice leaves steps of up to 0.2 mV
     - Steps under 1 mV are taken as flat, then the running minimum
     - model at tt
   * - Merged amplifier settles at 0.93 to 1.04 V
     - The drive limit's replica was sized against the old 8 by 4 um
       transconductor and carried 2.7 times too much against the new 3 by
       4 um one, so it injected into ``da`` when settled
     - Replica resized to 0.82 by 4 um, a quarter of the transconductor
     - wake_pd at ff_hot and ss_cold, merged tree
   * - Plain ``make`` built only the Python environment
     - The environment's rule came before ``all`` in the Makefile
     - ``.DEFAULT_GOAL := all``
     - make in a fresh worktree
   * - Start-up figures lost in the control section
     - ``.meas`` lines in the netlist can't be read as vectors there
     - Measures run in the control section, window from the last time point
     - startup, first cut
   * - Supply current ringing in power-down (+-6 nA step to step)
     - Trapezoidal integration on the macro's capacitances
     - Power bench integrates with Gear (0.215 to 0.218 nA at every step)
     - power at ff_hot
   * - Overshoot of 0.777 mV refused as a missing prefix
     - signoff's prefix check
     - Millivolt figures listed in ``as_printed``
     - startup at ss_cold
   * - Line rows refused
     - The line deck never uses ``{vdd}``
     - Each row's reason says the bench sweeps the supply itself
     - line
   * - Parent netlist not found
     - Benches included only ``topal.spice``
     - ``topal_open.spice`` included first
     - every bench, first cut
   * - A figure printed twice
     - ``.meas`` and ``echo`` under one name
     - Measures renamed
     - vref mismatch run
   * - Tail and load copies short of current (0.14 of 0.2 uA)
     - A wide pfet has a higher threshold than the 2 um bias diode
     - Each copy is a unit of the bias diode's own size
     - operating point at tt
   * - Start-up replica over its 50 nA budget (52 nA)
     - Two long pfets in series
     - A third in series (37 nA)
     - power at tt
   * - False state with a dead bias (``vref`` 1.58 V)
     - The vref-sensed bias kick ended before the bias started
     - Bias-alive sense ``bz`` with its own kick into ``nbias``
     - loop at 1 pF
   * - Fatal model error at ss_cold
     - The ss bin of a 0.42 by 20 um device has a negative Pclm
     - Long devices are 0.5 by 20 um
     - every bench at ss_cold
   * - ``a`` and ``b`` float to -0.30 V in power-down
     - The pair's gate capacitance drags them down with the tail
     - Clamps on ``a`` and ``b`` in ``topal_pd``
     - power at tt
   * - Loop figures from a transient snapshot
     - ``optran 0 0 0`` skips Newton's method
     - ``optran 1 1 1`` with a guard on the output
     - loop at tt
   * - False point in the tc sweep (``b`` at 3.6 V)
     - gmin stepping on the resistor chains
     - tc keeps a 100 us transient at each point, with the guard
     - tc at ff_hot
   * - Phase margin taken against the phase at 1 Hz
     - The dominant pole lies near 13 Hz
     - Sweep from 10 mHz, margin only if the DC phase is within 10 deg
     - loop at tt
   * - Latched state at ff_hot_rc_high (``vref`` 0.33 V, 4.3 uA)
     - The old bias kick made the second-stage load stronger than the
       gate-line pull-down
     - Gone with that load (second stage of the supply repair) and with the
       bias kick (kick copied from the bias)
     - make crossings
   * - Empty resistor cell, off-grid contacts, met1.3a at the emitter
       holes
     - No box before ``magic::gencell``; ring contacts at fractions of
       the length; sheet 2.93 um wide between holes
     - ``box 0 0 0 0``; contacts snapped and placed once; 4.45 um pitch
     - make layout, DRC
   * - Gate line not found in the model's sweep
     - ``g`` is a port of ``topal_open``, named at the parent
     - ``v(xdut.g)``
     - model
   * - Mismatched units at 27 C with the 25 C bias
     - The mismatch deck ran at the header's temperature
     - ``.temp`` set to the grid temperature
     - model at tt
   * - Two plots in one run folder
     - signoff empties its folder before a run
     - A folder for each plot
     - make plots
   * - tc points read before they settled (-40 C at ss_cold 0.7 mV
       low and still moving 0.117 mV in 10 us)
     - Each point took a 100 us transient operating point from zero, and
       the macro at ss_cold needs about 70 us to come within 1 %
     - A 200 us wake and 20 us more at each point; a point that moves
       more than 0.05 mV over its last 10 us gives no figures
     - tc at ss_cold
   * - tc_ppm of the first settled sweep 0.025 ppm/C low (41.0908
       against 41.1157 at ss_cold)
     - The points passed through control-language variables, which keep
       six digits
     - Results kept as vectors in a plot of their own
     - tc at ss_cold, commit 8fb3807
   * - "bad type given for option temp" at every tc point
     - The loop variable was named ``temp``, as ngspice's option is
     - Renamed
     - tc at ss_cold
   * - Start-up overshoot of 27.8 mV against 22.4 mV with 1 us steps
     - The kick's hand-over in a 100 us ramp (ff, 85 C, 1.98 V, 1 pF)
       depends on the step; Gear, trtol = 1 and reltol = 1e-4 gave 28.6
       to 36.1 mV
     - Steps of 100 ns, or a thousandth of the ramp where that is longer
     - startup at ff_hot, scratch copies of the signoff run
   * - Wake time 0.49 us later at ss_cold, 10 pF, with 100 ns steps
     - The step changes the wake's slow tail there
     - Both wake decks step at 50 ns (0.13 us later than with 20 ns)
     - wake_pd at ss_cold
   * - 1 ms ramp overshoot 0.39 mV high at ss_cold with 1 pF (2.028
       against 1.639 mV)
     - 1 us steps, which read the same at tt (15.445 against 15.434 mV)
     - 200 ns for a 1 ms ramp (1.661 mV)
     - startup at ss_cold, commit d4173d7
   * - Model bench decks instantiated ``topal_amp`` with its old ports
     - The power-down clamps added ``on`` and ``off`` and the preset added
       ``x`` to ``topal_amp``
     - ``on`` tied to ``vdd``, ``off`` and ``x`` to ``vss`` in
       ``model/bench.py`` and ``model/decks/amp.sp``, the levels of a
       settled macro
     - merge of the preset and the clamps, commit 62f5f90
   * - kick_unbounded no longer applied
     - The kick devices that it edits are gone with the preset
     - Start-up fault preset_on_bz, aimed at vref_typical (one run)
     - ``git apply --check`` of every patch in a fresh clone
   * - Two 1 ms ramp samples at ff_hot with 10 pF took about a quarter of
       an hour each
     - About 28,000 time points between 290 and 300 us, where the supply
       passes 0.58 V and ``hold`` and ``off`` switch. The trapezoidal rule
       steps at 0.1 to 0.2 ns there on ringing of a few nV in the
       body-resistance nodes of the power-down clamps, while no node of
       the circuit itself oscillates (sample 7 to 300 us with every node
       saved), and the figures come out normal (17.61 and 13.76 mV over)
     - None made. Gear finished sample 4 in about a minute with the same
       figure (17.611 against 17.607 mV) but not sample 7 within three
       minutes, so the deck keeps the trapezoidal rule. With the trim's
       circuits the same two samples take about a minute each (signoff sim
       startup at ff_hot with 10 pF, 1 ms, seven samples, commit 75e375e),
       so the step no longer collapses there; why it did was not found
     - fresh-clone CI at commit 2c952cd
   * - Line bench at ss, 85 C and code 1000 stuck at 1.493 V, 0.13 V
       under the supply, with a settled shift of 369 mV
     - The DC operating point in power-down was a false solution of the
       drain chain (``b`` at -0.86 V, ``e2`` at 1.12 V, ``m2_drain`` at -0.49
       V), from which the macro never started
     - The deck starts from zero with ``uic``, as a wake-up does (0.106 mV
       at that point, and code 0000 reads the same as before, 0.2585 mV)
     - line at ss_cold with temp 85, commit b24ddda
   * - tc bench at ss_cold gave no figure: the -40 C point settled at
       1.537 V
     - Each point starts with a supply step from zero. The second inverter
       of each trim bit rose with the supply and then fell, and through
       the switches' pfet gates it pulled the drain-chain taps below
       ``vss``, where the chains settled in a false solution (``a`` at 1.69
       V, ``b`` at -1.02 V). A 20 us supply ramp in ``optran`` avoided it but
       left the hot points moving 0.07 mV over their last 10 us
     - One inverter a bit, the other gate of each pair driven straight from
       the input, so no gate falls at power-up (tc_box 41.49, 35.68 and
       29.70 ppm/C)
     - tc at ss_cold, commit 75e375e; the fix at commit 65735b0
   * - Model bench at ss_cold: the resistor run put the output below
       ``e3``
     - With the trim switches in the sweep of R1 and R2, the chain settled
       in a false solution of the kit's res_xhigh_po
     - The run ties the shorted taps, and a run of its own
       (``model/decks/switches.sp``) measures R2's four switches (about 48
       Ohm at tt); the model adds the three that are on at code 0000
     - model at ss_cold, commit aab966d
   * - Model bench at ss_cold: the branch run held ``m1_drain`` at -0.09 V
       from 25 to 45 C
     - A plain Newton start put the drain chains' trim segments at tens of
       volts a unit, and the sweep kept that false state
     - Gmin stepping at every point (``noopiter``) cured it but took each
       model corner from about 12 to 22 min. The run now ties the segments
       as code 0000 shorts them and leaves the switches out (0.3 kOhm in
       972 kOhm): 9.2 min at ss_cold, model_agreement 0.098 mV
     - model at ss_cold, commits d37f21c and 26536fa
   * - topal_pnp's vref row read 1.537 V at ss_cold in the fresh-clone CI
     - From the vref deck's start at zero (``uic``, Gear, 500 ns) the drain
       chain of M1 with its trim segments ran away in ngspice, the tap
       ``a8`` reaching 292 V and ``a`` 4.8 V by 30 us. Largest steps of 200
       and 100 ns and the trapezoidal rule gave the same state, 20 ns the
       right one (1.21153 V) in 55 s a run
     - The deck takes its operating point from a transient start-up with
       the macro enabled (``optran`` over 200 us, as the tc bench does) and
       averages the next 10 us: 1.21153 V at that corner, vref_typical and
       vref_spread as before, every cell configuration SIGNOFF PASS
     - fresh-clone CI at commit 5e27e77; the fix at commit 114229a
   * - tc_box at ff_hot gave no value in a fresh-clone CI
     - The wake at -30 C ended in a false state of the resistor chains,
       ``vref`` at 3.23 V, above the supply, and the deck rightly printed
       no TC. The other 25 points and the same point in earlier runs
       settled
     - A point whose wake ends outside 1.1 to 1.3 V is woken again with
       200 ns and then 1 us steps, and the deck prints the count as
       ``rewakes``; -30 C then read 1.21136 V (neighbours 1.21094 and
       1.21173 V) and tc_box 29.71 ppm/C, as before the false state
     - fresh-clone CI at commit ddf2deb; signoff sim tc at ff_hot after
       the fix
   * - The wake at ff, 1.98 V, 85 C with 1 pF dips by 18.9 mV (2.4 mV at
       commit f5f04dd)
     - The output reaches 1.196 V, falls to 1.179 V and then settles from
       above while the loop takes over. With the diode's copy in the limit
       the same run folder dips by 3.1 mV (2.7 mV with the trim's 30 um
       pfets), so the 5.6 by 8 um copy on ``pbias`` made it, with the
       limit node near ``vdd`` throughout
     - The copy shrunk to 1.4 by 4 um at the same ratio: 7.63 mV (6.05 mV
       with 1.4 by 2 um, 6.93 mV with the old copy's gate load put back on
       ``g``). Why the bias-referred copy still deepens the dip from 3.1 mV
       is not found; the row wake_dip (25 mV) held throughout
     - fresh-clone CI at commit ddf2deb; hand runs of its wake_pd run
       folder, dip capped at the final value as wake_pd.py measures it
   * - vref read -1.226 V in one mismatch sample at ff, 1.62 V, -40 C
     - The start-up ended in a false state of M2's drain chain (16 V at
       ``b8``); the same sample read 1.19445 V with the previous limit
       copy, so the false state follows small changes in the netlist
     - The vref deck wakes a result outside 1.1 to 1.3 V again with 200
       ns and then 1 us steps and prints ``rewakes``; the sample then
       reads 1.19445 V. A circuit that settles outside the window reads
       the same at every step
     - signoff sim vref at ff_hot with vdd 1.62 and temp -40, 50 samples
   * - The production trim deck took 204 s a sample
     - The sequencer's clock came from a PWL source whose corners restart
       the time step four times a microsecond, and the deck waited for a
       10 pF load
     - A sine that the kit inverter squares (half the time to the first
       reading), a 1 pF load with the wait set to eight time constants of
       it
     - trim_search at tt, commits b24ddda to e70fbfc
   * - psrr_dc fell from 56.6 to 44.9 dB at ss_cold with the output trim,
       under the 50 dB stretch row
     - The nfets of R2's on switches take their gate from ``vdd`` and sit
       near threshold at ss, -40 C, 1.62 V, so the drop across the three
       that are on at code 0000 fell by 7.2 mV for each volt of supply.
       The drain chains' switches gave 0.05 mV/V of the slope
     - The pfets of every switch three times the nfets' width (90 um in
       R2, 45 um in the chains), so the pfet, whose gate is at ``vss``,
       carries most of the current: 66.4, 70.0 and 62.8 dB at tt, ss_cold
       and ff_hot
     - psrr in the fresh-clone CI at commit 5e27e77 and signoff sim at
       705efff; the fix at commit 8e7aa9a
   * - The datasheet and README gave the model's TC with the resistor
       coefficient restored as the better guide to silicon
     - The model restores the kit's body coefficient on R1, R2 and the
       drain resistors of M1 and M2 only. The amplifier's bias resistor
       ``Xbr`` is res_xhigh_po too; its coefficient moves the beta
       multiplier's current and with it the amplifier's offset over
       temperature. No bench runs the transistors with the coefficient
       restored, so no figure showed the omission
     - The documents give every restored figure as "core resistors only"
       and say that it understates the silicon TC (section "Resistor
       coefficient restored"); the 60 ppm/C rows stand on the ngspice
       sweep of the transistors
     - none of the project's benches; shown by a transistor sweep with
       the coefficient in every res_xhigh_po instance, which the project
       does not hold
   * - A supply dropout to 0 V with a fast return while ``pd_n`` stays
       high can leave the output low at the slow corner for longer than
       a wake-up, with ``ready`` high; the datasheet said the output
       settles after any ramp from 0 V
     - The bias of topal_amp starts only through the kick ``Xkz`` in
       topal_startup, whose gate ``bz`` is pulled up by ``Xzp`` and down
       by ``Xzn``, both copies of the bias current. With the bias off
       both are off, ``bz`` keeps the charge that the returning supply
       couples onto it, and the kick stays disarmed until leakage starts
       the bias. Only the power-down clamp on ``bz`` (``Xcz``) re-arms it
     - The datasheet states the ramp case for a start from discharged
       nodes and asks the system to lower ``en`` for at least one clock
       period after any supply interruption, once the supply is back in
       range: the sequencer then clears ``pd_n`` at once, and the clamp
       re-arms the kick. The circuit is unchanged
     - no bench of the project drops the supply with ``pd_n`` high; the
       start-up bench ramps from the operating point at 0 V

Attempts at the missed figures
------------------------------

Each attempt at a figure that was missed is one row here, with its change
and the figures before and after. Unless a row says otherwise, figures
come from signoff sim of the named bench with the drawn core extracted,
on the working tree of the attempt.

.. list-table:: Gate-line kick and start-up hand-over (wake_pd and startup benches; "ff 85/1.62" is the ff process at 85 C and 1.62 V, 1 pF, and every wake figure from 12 on is at 1 pF; attempts 12 to 18 from the wake_pd deck of signoff sim rerun by hand with the inner nodes written out, attempt 19 from signoff sim)
   :header-rows: 1
   :widths: 6 40 40 14

   * - No.
     - Change
     - Result
     - Kept
   * - 1
     - First cut: four long nfets on ``g`` (0.7 uA at tt)
     - The kick exceeded the diode's 0.5 uA, ``db`` was driven to 0.13 V,
       and the wake at ss_cold with 10 pF took 64.3 us
     - no
   * - 2
     - Kick from two copies of the bias diode, with the old vref-sensed
       bias kick on ``pbias`` kept
     - The bias kick overdrove ``nbias``, so the kick ran several times its
       0.2 uA: 1.576 V and then 0.66 V at tt with 1 pF
     - no
   * - 3
     - Ten long nfets in series on ``x`` (0.24 uA at the three corners)
     - 182 mV of overshoot at ff_hot with 1 pF
     - no
   * - 4
     - ``db`` held at ``vss`` while ``x`` is high
     - A second stable state at 0.808 V at ff_hot, the kick alone
       carrying the core
     - no
   * - 5
     - Attempt 3 without the bias kick on ``pbias``
     - Overshoot under 5 mV, but 70.1 us to wake at ss_cold with 10 pF
     - no
   * - 6
     - Attempt 3 with a bias kick of ten, then twenty long nfets on ``pbias``
     - Ten: 66.8 mV at ff_hot. Twenty: 54.6 us at ss_cold and 3.5 mV at
       the three corners, but between them (baseline of the swept rows,
       working tree after commit d159fdd) a dip of 428 to 443 mV at 1.98
       V and -40 C at every process, and 51.3 mV of overshoot at ff
       85/1.62
     - landed at 22373e4, replaced
   * - 7
     - Both stacks removed, kick of two bias-diode copies switched by
       ``x`` and ``bz``, no tail boost
     - ff -40 C 1.98 V: 12.6 mV over, 0.56 mV dip. ff 85/1.62: 24.7 mV.
       Wake at ss_cold with 10 pF 67.8 us
     - no
   * - 8
     - Attempt 7 with a tail boost of two bias units
     - Every 1 pF point met except ff 85/1.62 (26.4 mV). Wake 51.9 us
     - no
   * - 9
     - Attempt 8 with a kick of one or three units
     - One: 11.1 mV, but ``vref`` sags from 1.13 to 1.02 V on its way.
       Three: 25.3 mV
     - no
   * - 10
     - Attempt 8 with 0.5 or 1 pF of MIM on ``x``
     - The kick outlives the loop's take-over and its fade pulls ``vref``
       down (195 mV with 1 pF)
     - no
   * - 11
     - Attempt 7 with a tail boost of one bias unit, ``td`` clamped in
       power-down
     - Worst 1 pF point 16.6 mV over and 1.33 mV of dip (ff 85/1.62).
       Wake at ss_cold with 10 pF 58.7 us (amplifier of the first stage
       at 0.2 uA)
     - landed at 24712d2, replaced
   * - 12
     - Attempt 11 with ``db`` joined to ``da`` while ``x`` is high
     - ff 85/1.62: 32.6 mV over, from 24.45 mV. ``da`` takes on Cc and
       slews with ``db`` on the tail, and ``x`` falls with both 0.17 V low
     - no
   * - 13
     - Attempt 11 with ``db`` joined to a 3 by 4 um replica of the
       transconductor fed by five bias units while ``x`` is high
     - ff 85/1.62: 18.4 mV. The kick still lifts ``vref`` past the trip
       before the preset is done, with ``db`` 0.1 V low
     - no
   * - 14
     - Attempt 13 without the gate-line kick
     - ff 85/1.62: 6.4 mV, wake at ss_cold with 10 pF 62.6 us. At -40 C
       and 1.98 V the core carries nothing while ``db`` is preset, the
       pair sees ``a - b`` of -44 mV and its mirror holds ``db`` back: 54
       us to wake at tt with 1 pF, and no settled output within 160 us at
       ss with 10 pF (wake_pd sweep)
     - no
   * - 15
     - Ten units into a 6 by 4 um replica, kick kept
     - ff 85/1.62 10.2 mV, ff -40 C 1.98 V 7.1 mV, but ff 85 C 1.98 V
       21.1 mV, where the kick and the preset together carry the core past
       its final current
     - no
   * - 16
     - Attempt 15 with a 9 um replica; 7.5 um and one kick unit; one kick
       unit; no kick
     - ff 85/1.62, ff 85 C 1.98 V, ff -40 C 1.98 V: 12.9, 11.3, 8.0 mV;
       12.3, 11.2, 8.8 mV; 10.6, 9.6, 8.2 mV; 9.9, 8.7, 8.3 mV. Without
       the kick the drive limit injects up to four times its excess into
       ``da`` while the preset runs ahead of the gate line
     - no
   * - 17
     - Ten units, no kick, the limit's injection off while ``x`` is high
     - 8.7, 8.1, 8.1 mV. The b side of the pair pours most of the tail
       into the replica while ``a - b`` is large, so ``db`` runs to 13 mV
       over its operating point before ``vref`` rises
     - no
   * - 18
     - Attempt 17 with ``da`` joined as well, so the mirror and the replica
       share tail and preset current; 6 um with the tail boost, then 9,
       7.5 and 6.5 um without it
     - 6 um with the boost: 8.7, 33.9, 6.7 mV (``db`` 20 mV over at 1.98
       V). Without: 13.0, 10.5, 8.9 mV; 11.4, 8.4, 8.2 mV; 10.2, 6.9,
       7.6 mV
     - no
   * - 19
     - Attempt 18 at 6 um with the kick and the tail boost removed
     - Worst wake overshoot 11.71 mV (ff 85/1.62) and dip 2.73 mV (ff
       85 C 1.98 V) over the 24 points of each corner. 20 mismatch samples
       at ff 85/1.62: 11.07 to 12.10 mV. Wake at ss_cold with 10 pF 54.6
       us. Startup 16.7 mV (ff, 85 C, 1.62 V, 100 us), and no run of the
       sweeps falls back below 0.78 V once past 0.8 V
     - yes

.. list-table:: Output-branch headroom (line, psrr and startup benches)
   :header-rows: 1
   :widths: 6 40 40 14

   * - No.
     - Change
     - Result
     - Kept
   * - 1
     - 133 um of res_xhigh_po_0p35 (about 2 R2) between M1 and ``a`` and
       between M2 and ``b``
     - psrr_dc 62.9, 59.2 and 61.6 dB and tc_box 34.9, 40.1 and 26.9
       ppm/C, but ``db`` wound up to 0.99 V in the 1 ms ramp and the
       output overshot by 120 mV at tt
     - no
   * - 2
     - Half that resistance
     - 45.2 dB at ss_cold, too little
     - no
   * - 3
     - Eight stripes of exactly 2 R2
     - psrr_dc 63.5, 60.1 and 61.8 dB, dc_shift 0.23 mV at tt and 85 C
       (from 2.76), but 121.9 mV over in the 1 ms ramp at tt
     - resistors kept
   * - 4
     - Limit on a copy of the diode current, tripping near 1.8 times
     - 85.8 mV at tt in the 1 ms ramp, ``db`` still at 0.98 V
     - no
   * - 5
     - Replica of the transconductor against a bias unit, 2.1 to 2.9
       times
     - 29.6 mV at tt, 19.8 mV at ff_hot
     - no
   * - 6
     - Replica against a copy of the diode, 1.8 to 2.2 times
     - 30.7 mV at tt, 24.3 mV at ff_hot
     - no
   * - 7
     - The same tripping at 1.3 to 1.5 times, excess mirrored four times
       into ``da``
     - 18.3 mV at tt, 25.3 mV at ss_cold (over the 25 mV row)
     - limit kept
   * - 8
     - Attempt 7 with the resistors 1.4 % under 2 R2, so M1 and M2 keep
       about 7 mV more than M3
     - 22.5 mV at ss_cold in the 1 ms ramp, dc_shift at most 0.62 mV
       (ff, 85 C), psrr_dc 62.0, 57.7 and 61.2 dB, tc_box 35.0, 40.75
       and 26.9 ppm/C
     - yes
   * - 9
     - Resistors 2.5 % and 4.4 % under, or a trip at 1.16 times
     - 20.4 and 17.7 mV at ss_cold, but dc_shift 0.86 and 1.18 mV. The
       trip at 1.16 times (13.3 mV) lies within the limit's mismatch and
       would inject current into ``da`` when settled
     - no

.. list-table:: Trimmed TC yield (``model/trim_study.py`` on the three model runs of "Yield after trim"; share within 60 ppm/C with the coefficient restored at tt, ss_cold and ff_hot, in %)
   :header-rows: 1
   :widths: 6 40 40 14

   * - No.
     - Change
     - Result
     - Kept
   * - 1
     - R2's trim as built, target 1.2125 V
     - 87.74, 93.93, 82.84
     - yes
   * - 2
     - Whole-output trim: a trimmed gain stage behind the core scales
       VBE3 and the PTAT term together, with the same step and a low
       output resistance
     - 90.97, 92.40, 88.62, the shares before trim. It cancels the offset but
       keeps the tilt of the PTAT errors. It would cost an amplifier of
       about 1 uA with its own drift and noise, and headroom at 1.62 V
     - no
   * - 3
     - Amplifier offset halved. Four times the pair's area gives about
       0.55 of today's offset, since the mirror keeps its 0.25 mV
     - 98.54, 99.87, 96.34. The pair would put about four times its gate
       capacitance on ``a`` and ``b``. At ``b`` (about 118 kOhm) that is a
       pole near 560 kHz against a crossover of 65 to 89 kHz, roughly 7
       deg of the 61.9 deg margin (estimate, loop bench not run)
     - no
   * - 4
     - Target 12 mV lower (1.2005 V), the best of the worst corner from
       -16 to +6 mV in 1 mV steps
     - 99.15, 98.72, 98.83, but in ngspice terms 53.81, 40.22 and 66.70. It acts as K
       2.5 % lower, so it stakes the yield on the restored coefficient
     - no

.. list-table:: Output noise (model bench at tt; transients at ff_hot with 1 pF; every earlier trial on the amplifier of the first stage at 0.2 uA)
   :header-rows: 1
   :widths: 6 40 40 14

   * - No.
     - Change
     - Result
     - Kept
   * - 1
     - Each side of the mirror as two 4.5 by 20 um in series,
       transconductor 4 by 4 um
     - 46.7 uV, but the start-up overshot by 213 mV (10 us ramp)
     - no
   * - 2
     - 200 kOhm under each source, 650 kOhm under each mirror device
     - 30.5 uV, but M3 lost its headroom at 1.62 V and 85 C, and tc_box
       read 75.2 ppm/C at ss_cold
     - no
   * - 3
     - The mirror degeneration alone, transconductor 2 by 4 um
     - 41.2 uV, but psrr_dc fell to 47.1 dB at ff_hot and the start-up
       overshot by 236 mV
     - no
   * - 4
     - Mirror of two 9 by 20 um in series, tail and Cc as before
     - 44.2 uV and 51.8 deg at ff_hot, but ``db`` overtook ``da`` at
       start-up and ``vref`` reached 1.795 V (586 mV over)
     - no
   * - 5
     - Mirror of one 18 by 20 um, tail and Cc four times
     - 45.9 uV, 60.7 deg, 34.5 mV over on the 100 us ramp
     - no
   * - 6
     - Mirror of two 9 by 20 um, tail and Cc four times, transconductor
       1.5 by 4 um
     - 40.9 uV, 66.1 deg, but ``da`` sat 80 to 100 mV higher and left the
       pair 0.22 V at ff_hot (loop gain 35.6 dB)
     - no
   * - 7
     - Mirror of two 12.5 by 14 um, tail 0.8 uA, Cc 12.8 pF,
       transconductor 3 by 4 um
     - 43.0 uV (41.5 and 43.5 at ss_cold and ff_hot), 63.2 deg at worst,
       30.0 mV over on the 100 us ramp (from 44.8)
     - yes
   * - 8
     - Attempt 7 with the transconductor 4 by 4 um, Cc 9.6 or 11.5 pF, or
       a 1 uA tail
     - Overshoots back to 37 to 82 mV
     - no

.. list-table:: 1 ms supply ramp at the slow process, 1.98 V, 85 C (startup bench, signoff sim at ss_cold with vdd 1.98 and temp 85, 1 pF, code 0000; attempts 1 to 3 on scratch copies of the run at commit 2b559c7, attempts 4 and 5 on copies of the run at commit 705efff, attempts 6 and 7 from signoff sim on the tree with the trim's wider pfets, settled margins from hand runs of the vref deck at 705efff and with attempt 7's copy)
   :header-rows: 1
   :widths: 6 40 40 14

   * - No.
     - Change
     - Result
     - Kept
   * - 0
     - The circuits with the trim
     - 25.44 mV over (26.73 mV at code 0111), against 24.9 mV before the
       trim. From 575 to 690 us the gate line sits at ``vss`` because the
       supply can't yet carry the core current, and the drive limit holds
       ``db`` 47 mV over its final level. Once the supply passes 1.37 V the
       transconductor sinks 1.3 to 1.5 times the diode's current, and the
       loop takes about 40 us to lift ``g``: ``a - b`` reaches -2.9 mV and
       the output peaks at 709 us
     -
   * - 1
     - Limit injection twice as strong (``Xinject`` 8 um)
     - 24.65 mV
     - no
   * - 2
     - Limit injection four times as strong (16 um)
     - 23.77 mV
     - no
   * - 3
     - Tighter limit (``Xsense`` 0.95 um, acting at about 1.3 times instead
       of 1.5)
     - 18.12 mV (17.80 mV with 10 pF, 19.10 mV at code 0111), and the wake
       overshoot at ff, 1.62 V, 85 C read 13.12 mV. Settled at ff_hot, the
       limit starts to inject once ``Xsense`` reaches about 1.06 um, so the
       margin is 12 % of current against about 6 % of mismatch sigma
       between replica and copy; a part that crosses it injects into
       ``da`` and moves the output by tens of millivolts
     - no
   * - 4
     - ``Xsense`` at l = 8 um, the transconductor's length doubled (1.4,
       1.5, 1.64 and 1.76 um wide)
     - 22.03, 17.11, 10.20 and 3.85 mV. The longer device carries more
       current a square than ``Xcs`` at l = 4 um, and settled the limit
       starts to inject at 1.76 to 1.90 um at ff, 1.98 V, 85 C, below 1.76
       um at ff, 1.98 V, -40 C and near 1.8 um at tt and at ff, 1.62 V,
       85 C (hand runs of the vref deck, width stepped). The onset then
       moves with process and temperature, where the l = 4 um device's
       stays at 1.06 to 1.15 um at ff hot and cold and at 1.62 V, so the
       widths that help leave no more margin than attempt 3
     - no
   * - 5
     - A second sense device (0.42/4 um) switched in by a detector of the
       gate line near ``vss`` (a 0.42/20 pfet from ``g`` against a 0.42/1
       nfet), so the limit is tight only while the sources lack headroom
     - 1.79 mV, the output rising to 1.2088 V without a peak, but settled
       the gate line sits at 0.29 V at ss, 1.62 V, -40 C, 0.38 V at ff,
       1.62 V, 85 C and 0.52 V at tt, so the detector also fires in the
       settled state and the output falls to 1.1391 V at ff, 1.62 V, 85 C
       and 1.1903 V at tt. The gate line's settled level overlaps its
       level in the ramp, and no fixed threshold tells them apart
     - no
   * - 6
     - The copy on ``pbias`` instead of ``g`` (``Xlimit`` 5.6 by 8 um, 2.8
       bias units), so the limit holds ``db`` near its settled level, not
       near 1.5 times the diode current of the hang, which is twice the
       settled one
     - 13.36 mV (10.68 mV at code 0111), and 0 to 22.65 mV over the 20
       mismatch samples at the point. Settled, the replica can grow by 30
       % before the limit injects at ff, 1.62 V, 85 C and -40 C, and by
       more at the other ten crossings (vref deck, ``Xsense`` stepped),
       against about 32 % with the diode's copy. The wake overshoot at
       ff, 1.62 V, 85 C fell from 14.38 to 11.18 mV, but the copy's 45
       um2 of gate slowed ``pbias`` in a wake, and the dip at ff, 1.98 V,
       85 C with 1 pF grew from 11.8 to 18.9 mV (fresh-clone CI at commit
       ddf2deb), with the limit node near ``vdd`` throughout
     - no
   * - 7
     - The same copy with a small gate (``Xlimit`` 1.4 by 4 um)
     - 14.33 mV, and 0 to 23.77 mV over the 20 mismatch samples at the
       point. Settled, the limit starts to inject between 1.3 and 1.34
       times the replica's width at ff, 1.62 V, 85 C and stays idle at
       1.3 times at the other eleven crossings. At ff, 1.62 V, 85 C and
       -40 C the 50 vref_spread samples read the same with this copy and
       with the diode's to 0.01 mV (one sample's first wake at -40 C ended
       in a false state of M2's drain chain and was woken again, Design
       failures). 11.54 mV at code 0111. The wake dip at ff, 1.98 V,
       85 C reads 7.63 mV (3.1 mV with the diode's copy), the wake
       overshoot at ff, 1.62 V, 85 C 13.48 mV (12.11 to 15.64 mV over
       its 20 samples)
     - yes

Before attempt 6 the same point under mismatch (signoff sim startup at
ss_cold with vdd 1.98, temp 85, 1 pF and the 1 ms ramp, which runs
startup_spread's 20 samples, at commit 705efff) overshot by 14.28 to
34.10 mV (sigma 5.86 mV). The overshoot comes from how far ``db`` winds
up while the supply can't carry the core current. Attempts 1 to 5 worked
on the limit's ratio or on telling the hang from the settled state, and
attempts 6 and 7 changed what the limit compares against instead. With
attempt 7 the point reads 14.33 mV and 0 to 23.77 mV over the same
samples (signoff sim at the commit that sizes the copy 1.4 by 4 um). The
row startup_overshoot_slow still runs the 1 ms ramp at the three corners
only, and the crossing is checked here.

.. list-table:: Supply rejection at DC since the trim (psrr_dc at tt, ss_cold and ff_hot; attempts 1 and 3 and the variants of 2 in scratch copies of the psrr run at commit 705efff with topal_trim replaced, attempts 0 and 2 from signoff sim psrr at commits 705efff and 8e7aa9a; "of a unit" is the worst switch in the one-gate deck of the section on the trim's circuit)
   :header-rows: 1
   :widths: 6 40 40 14

   * - No.
     - Change
     - Result
     - Kept
   * - 0
     - The first cut: 30 um nfet and 30 um pfet in R2's switches, 15 and
       15 um in the chains'
     - 67.9, 44.9, 63.2 dB. At ss, -40 C, 1.62 V a switch is 0.062 of a
       unit with its source at 0.85 V
     -
   * - 1
     - Both halves twice as wide (60 and 60 um, 30 and 30 um in the
       chains)
     - 65.2, 53.1, 62.4 dB. The nfet's share of the slope only halves, so
       ss_cold keeps 3 dB, a switch is still 0.031 of a unit at ss, -40 C,
       1.62 V, and both halves take twice the area
     - no
   * - 2
     - The pfet three times the nfet (30 and 90 um, 15 and 45 um in the
       chains)
     - 66.4, 70.0, 62.8 dB, and 0.027 of a unit at worst. A 60 um pfet
       gave 67.0, 55.3, 63.0 dB. With the chains' pfets left at 15 um
       (probe at commit 8e7aa9a) psrr_dc was the same (66.4, 68.7,
       62.8 dB) and the wake overshoot at ff, 1.62 V, 85 C, 1 pF 13.17 mV,
       but the 100 mV step at code 0111 (ff, 85 C, 1 pF) read 9.45 mV
       against 8.11 mV with 45 um, and the chains' steps no longer track
       R2's
     - yes
   * - 3
     - The nfet drivers of R2's switches supplied from ``vref`` instead of
       ``vdd`` (an inverter a bit, with ``vref`` as a new port of
       topal_trim)
     - 62.7, 56.6, 61.5 dB, but the nfet has only 0.37 V of gate drive at
       ss_cold: the three switches drop 1.31 mV there (0.10 of a unit
       each) and 1.57 mV at ff_hot
     - no
