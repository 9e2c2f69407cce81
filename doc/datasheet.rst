TOPAL datasheet
===============

TOPAL is a 1.2 V bandgap reference for SKY130 that sets the reference
input of the always-on linear regulators in a battery power-management
chip. It draws about 3.7 uA while enabled and well under 1 nA in
power-down, and a small sequencer (``topal_seq``) on the system's 1 MHz
clock releases power-down when ``en`` rises and raises ``ready`` once the
output has settled. The output is a high-impedance node meant for a
capacitive regulator input of 1 to 10 pF.

The core is a two-branch bandgap with the error amplifier holding the
branch nodes equal. Q1 is one pnp_05v5 unit and Q2 eight, so both core
branches carry dVBE / R1 (0.5 uA at 27 C), and an output branch at twice
that current drives R2 into Q3, giving VREF = VBE3 + K dVBE with K = 2 R2
/ R1 = 8.7. The load sits on the output branch, outside the loop. The
design is explained in ``doc/design_notes.rst``.

Every figure below comes from a named run. "Extracted" means the drawn
core (``topal_pnp``, ``topal_res``, ``topal_pair``) extracted with
capacitance and every other block as schematic with estimated wire
loads, which is how every row of ``signoff/topal.toml`` is simulated.
"Model" means the Python model in ``model/``, whose parameters come from
block runs at the same corner.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Pin
     - Block
     - Direction
     - Description
   * - ``vdd``
     - topal
     - supply
     - 1.62 to 1.98 V
   * - ``vss``
     - topal
     - ground
     -
   * - ``pd_n``
     - topal
     - input
     - low for power-down, from ``topal_seq``
   * - ``vref``
     - topal
     - output
     - the reference, for a capacitive load of 1 to 10 pF
   * - ``trim[3:0]``
     - topal
     - input
     - trim code from ``topal_seq``, two's complement, 0000 untrimmed
   * - ``clk``
     - topal_seq
     - input
     - 1 MHz from the system
   * - ``rst_n``
     - topal_seq
     - input
     - low clears the sequencer at once
   * - ``en``
     - topal_seq
     - input
     - high requests the reference, low powers it down at once
   * - ``pd_n``
     - topal_seq
     - output
     - to the macro
   * - ``ready``
     - topal_seq
     - output
     - high while the reference is valid
   * - ``trim_in[3:0]``
     - topal_seq
     - input
     - trim code from the fuses or a register, taken while ``pd_n`` is low
   * - ``trim[3:0]``
     - topal_seq
     - output
     - the code held for the macro

``vref`` must see no DC load. Its output resistance is 518 kOhm at tt
(440 to 593 kOhm over the corners), so a leakage of 1 nA moves the
output by about 0.5 mV.

Timing of en, pd_n and ready
----------------------------

A rising ``en`` passes two flip-flops on ``clk``, and the second one
raises ``pd_n``. ``ready`` rises exactly 96 clock cycles after ``pd_n``
(the parameter READY_COUNT). A low ``en`` or ``rst_n`` clears the
synchroniser, the count, ``pd_n`` and ``ready`` at once, without a clock
edge, so the macro powers down even if the system stops the clock right
after lowering ``en``.

.. list-table::
   :header-rows: 1

   * - Event
     - Time
     - Source
   * - ``en`` rising to ``pd_n`` rising
     - 2 clock edges (1 to 2 us at 1 MHz)
     - logic bench
   * - ``pd_n`` rising to ``ready`` rising
     - 96 clock cycles
     - logic bench
   * - ``en`` rising to ``ready`` rising
     - 97.5 us at 1 MHz, 128 us at most
     - wake bench, transistors and sequencer
   * - ``en`` rising to ``vref`` within 1 % of final
     - 11.1 to 54.9 us, 80 us at most
     - wake bench
   * - ``vref`` error when ``ready`` rises
     - 0.001 % at most
     - wake bench
   * - ``en`` or ``rst_n`` falling to ``pd_n`` and ``ready`` falling
     - no clock edge needed (asynchronous clear)
     - logic bench

The reference is valid from ``ready`` rising until ``en`` falls. ``ready``
and the power-down clamp on ``vref`` act on the same edge, so a regulator
must hold its own reference before the system lowers ``en``, and must
never use ``ready`` falling as the moment to sample it.

In power-down every node of the macro is held at a rail within 300 ns of
``pd_n`` falling, so a wake-up is the same after any length of
power-down. After 300 ns and after 5 us of power-down the output is back
within 1 % 9.6 to 24.1 us after ``pd_n`` rises, with at most 11.8 mV of
overshoot (re-enable rows, 1 pF, 1.62 and 1.98 V, -40 and 85 C at the
three corners). A low ``en`` of one clock period therefore gives a full
wake-up on the next rising ``en``.

The system drives ``en`` and ``rst_n`` as follows:

* Their falling edges may come at any time, with the clock running or
  stopped. A low must last at least the minimum clear pulse of the
  flip-flops (0.42 ns in the kit's slow Liberty). We ask for one clock
  period (1 us), the shortest low that the logic bench's restart cases
  use with a running clock.
* The sequencer's timing is signed off with both rising edges launched
  from a rising edge of ``clk`` and arriving within 500 ns of it (recovery
  and removal at every flop, worst hold-side slack 0.069 ns, a removal
  check from ``en`` to the synchroniser at the slow
  corner). A system that drives ``en`` from the same 1 MHz domain meets
  this directly.
* A rising ``en`` from another clock domain is tolerated by design. At the
  release only the synchroniser's first stage has a data input that
  differs from its cleared value, so a release close to a clock edge can
  only delay ``pd_n`` by one cycle. The same holds for ``rst_n`` released
  while ``en`` is high.

.. figure:: plot_wake.png

   Wake-up at tt, ss_cold and ff_hot with 10 pF: ``en``, ``pd_n``,
   ``ready`` and ``vref`` (run recorded in ``doc/plots.txt``).

Electrical characteristics
--------------------------

The three corners are tt (1.8 V, 27 C), ss_cold (slow process, 1.62 V,
-40 C, high resistance and capacitance) and ff_hot (fast process, 1.98
V, 85 C, low resistance and capacitance). Typical is tt. Min and max are
over the three corners and both loads unless the condition says
otherwise, and the wake and start-up rows also over 1.62 and 1.98 V and
-40 and 85 C at each corner's process. Figures are from signoff run on
``signoff/topal.toml`` in a fresh clone's CI at commit 98701c2 and from
the model bench in that run, except the power-down current at tt
(CI at commit 2c952cd, before the trim) and the output resistance (signoff sim
signoff/topal.toml zout at the three corners at commit e9962a3, before
the start-up preset and the power-down clamps, which carry no current
once the macro is on).

.. list-table::
   :header-rows: 1
   :widths: 30 22 9 9 9 8 13

   * - Parameter
     - Condition
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - Output voltage
     - tt, 27 C, settled
     -
     - 1.2125
     -
     - V
     - extracted
   * - Output voltage after a wake-up
     - each corner, 1 and 10 pF
     - 1.2085
     - 1.2125
     - 1.2125
     - V
     - extracted
   * - Output spread, one sigma
     - tt, 50 mismatch samples
     -
     - 12.9
     -
     - mV
     - extracted
   * - Temperature coefficient, box, -40 to 85 C
     - ngspice (no resistor TC)
     - 29.7
     - 35.6
     - 41.0
     - ppm/C
     - extracted
   * - Temperature coefficient, box, -40 to 85 C
     - resistor TC restored, except the amplifier's bias resistor
     - 30.6
     - 35.0
     - 39.3
     - ppm/C
     - model
   * - Supply current, enabled
     - sequencer excluded
     -
     - 3.656
     - 5.12
     - uA
     - extracted
   * - Supply current, power-down
     - sequencer excluded
     -
     - 0.066
     - 0.170
     - nA
     - extracted
   * - Output resistance
     - DC
     - 440
     - 518
     - 593
     - kOhm
     - extracted
   * - Loop phase margin
     - 1 and 10 pF
     - 57.0
     - 61.6
     - 67.8
     - deg
     - extracted
   * - Loop crossover
     - 1 and 10 pF
     - 65.1
     - 88.7
     - 116
     - kHz
     - extracted
   * - Supply rejection at DC
     - 10 pF
     - 62.8
     - 66.4
     - 70.0
     - dB
     - extracted
   * - Settled output at 1.98 V minus at 1.62 V
     - -40 and 85 C
     - 0.01
     - 0.37
     - 0.54
     - mV
     - extracted
   * - Overshoot after a wake-up
     - 1 and 10 pF
     - 0
     -
     - 13.5
     - mV
     - extracted
   * - Fall below final after a wake-up
     - 1 and 10 pF, once within 5 %
     - 0
     -
     - 7.6
     - mV
     - extracted
   * - Output noise, 0.1 to 10 Hz
     - estimate from .noise
     - 41.0
     - 42.4
     - 42.9
     - uV rms
     - model
   * - Output after a 1 ms supply ramp
     - enabled during the ramp
     - 1.2085
     - 1.2125
     - 1.2125
     - V
     - extracted
   * - Drawn core area
     - pnp array, resistors, pair
     -
     - 3355.4
     -
     - um2
     - layout

The TC figures in ngspice leave out the temperature coefficient of the
res_xhigh_po body, which ngspice drops. The model puts the kit's
coefficient back on R1, R2 and the drain resistors of M1 and M2 but not
on the amplifier's bias resistor, whose coefficient moves the
amplifier's offset with temperature, so these figures understate the
silicon TC.

.. figure:: plot_tc.png

   Output against temperature at the three corners: the transistors'
   sweep, the model, and the model with the resistor coefficient
   restored (core resistors only; run recorded in ``doc/plots.txt``).

.. figure:: plot_loop.png

   Loop gain and phase at the three corners with 1 and 10 pF.

Supply steps and start-up
-------------------------

The gate line of the current sources follows ``vdd`` through a diode, so
supply steps reach the output only through the amplifier's finite speed.

.. list-table::
   :header-rows: 1

   * - Supply step
     - Worst output deviation
     - Corner
   * - 1.62 to 1.98 V and back, 10 us edges
     - 4.8 mV
     - ss_cold, 1 pF
   * - 1.62 to 1.98 V and back, 1 us edges
     - 18.5 mV
     - ss_cold, 1 pF
   * - 100 mV in 1 us
     - 6.1 mV
     - ff_hot, 1 pF

With 10 pF the deviations are smaller (4.0 mV at most for the 1 us
edges). The 10 us and 100 mV steps never take the output out of its 1 %
band. Once settled, the output at 1.98 V lies 0.01 to 0.54 mV above
that at 1.62 V at every corner and at -40 and 85 C, most at ff and 85 C
(fresh-clone CI at commit 98701c2).

.. figure:: plot_line.png

   The output during the supply steps at ss_cold with 1 pF.

.. figure:: plot_psrr.png

   Supply rejection against frequency with 10 pF. It falls to 31.7 to
   33.1 dB between 100 and 200 kHz, near the loop's crossover.

With the macro enabled during a supply ramp from 0 V, starting
discharged, the output settles at its reference at every corner, supply,
temperature and ramp. It
overshoots by 16.7 mV at most on the 10 and 100 us ramps (ff, 1.62 V, 85
C, 1 pF, 100 us) and by 12.1 mV on the 1 ms ramp (tt, 1 pF). On the 10 and 100 us ramps with 10 pF it stays within 0.01 mV of
its final value. Between the corners the 1 ms ramp overshoots most at the
slow process, 1.98 V and 85 C, by 14.3 mV at code 0000 (0 to 23.8 mV
over 20 mismatch samples) and 11.5 mV at code 0111. A wake-up by
``pd_n`` at a flat supply overshoots by 13.5 mV at most (ff, 1.62 V, 85
C, 1 pF, 12.1 to 15.6 mV over 20 mismatch samples) and falls back below
its final value by 7.6 mV at most once it has come within 5 % of it (ff,
1.98 V, 85 C, 1 pF).

The amplifier's bias start-up is re-armed only by power-down. If the
supply drops out while ``pd_n`` stays high, a dropout to 0 V with a fast
return can leave the output low, at the slow corner for longer than a
wake-up, and ``ready`` does not show it. After any supply interruption
the system must lower ``en`` for at least one clock period once the
supply is back in range, which gives a normal wake-up.

While the output is below the start-up's threshold of about 0.8 V, the
start-up presets the amplifier's first stage to its operating point, so
the output rises in one sweep to its final value and crosses the
threshold once. In 20 mismatch samples at ss_cold and at ff_hot the
output after a 1 ms ramp lies between 1.1909 and 1.2296 V.

.. figure:: plot_startup.png

   Supply ramps of 10 us, 100 us and 1 ms at tt and ff_hot with 1 pF.

Output noise
------------

The band from 0.1 to 10 Hz holds about 42 uV rms at tt (41.0 to 42.9
uV over the corners). This is an estimate from ngspice's ``.noise``,
with the thermal noise of the resistor bodies, which ngspice treats as
silent, added by the model. It is dominated by the flicker noise of the
core sources, M2 most, and of the amplifier's NMOS mirror load, and it
lies above the aim of 30 uV rms (design notes, "Output noise").

.. figure:: plot_noise.png

   Output noise density at tt (estimate from .noise).

Output trim
-----------

A 4-bit code on ``trim[3:0]`` moves the output in steps of about 5.6 mV at
27 C. The code is two's complement, so the unprogrammed code 0000 gives
the untrimmed output and a part works before it is trimmed. The codes run
from 1000 (-8 steps) to 0111 (+7 steps). The trim shorts units of R2 and
the matching units of the drain resistors of M1 and M2, so a step is a
share of the PTAT term and scales with absolute temperature (about 4.3 mV
at -40 C and 6.7 mV at 85 C).

The system writes the code on ``trim_in[3:0]`` of ``topal_seq``, from the
chip's fuses or a register. The sequencer copies ``trim_in`` to ``trim`` at
every clock edge that finds ``pd_n`` low and holds it while ``pd_n`` is high,
so a new code takes effect at the next wake-up and ``vref`` never moves
while ``ready`` is high. The code used is the one present at the clock
edge that raises ``pd_n``, so ``trim_in`` must be stable from ``en`` rising
until ``pd_n`` rises (two clock edges). Only ``rst_n`` clears the code, to
0000. A code that changes while the macro is enabled is ignored until
``en`` has been low.

.. list-table::
   :header-rows: 1

   * - Code
     - Steps
     - Output at tt, 27 C, 1.8 V
   * - 1000
     - -8
     - 1.1676 V
   * - 1001
     - -7
     - 1.1731 V
   * - 1010
     - -6
     - 1.1788 V
   * - 1011
     - -5
     - 1.1843 V
   * - 1100
     - -4
     - 1.1900 V
   * - 1101
     - -3
     - 1.1956 V
   * - 1110
     - -2
     - 1.2012 V
   * - 1111
     - -1
     - 1.2068 V
   * - 0000
     - 0
     - 1.2125 V
   * - 0001
     - +1
     - 1.2181 V
   * - 0010
     - +2
     - 1.2237 V
   * - 0011
     - +3
     - 1.2292 V
   * - 0100
     - +4
     - 1.2349 V
   * - 0101
     - +5
     - 1.2405 V
   * - 0110
     - +6
     - 1.2461 V
   * - 0111
     - +7
     - 1.2517 V

The step and range over the processes, at 27 C and 1.8 V with 1 pF
(trim bench in the fresh-clone CI at commit 98701c2):

.. list-table::
   :header-rows: 1

   * - Process
     - Step, min to max
     - Range below 0000
     - Range above 0000
   * - tt
     - 5.58 to 5.70 mV
     - -44.92 mV
     - +39.22 mV
   * - ss
     - 5.52 to 5.76 mV
     - -44.93 mV
     - +39.12 mV
   * - ff
     - 5.59 to 5.70 mV
     - -44.98 mV
     - +39.27 mV

The output at a code other than 0000 keeps the loop's phase margin (57.2
deg at code 1000, ff_hot, 10 pF) and its wake-up (12.7 mV of overshoot at
code 0111, ff, 1.62 V, 85 C, 1 pF). The settled shift from 1.62 to 1.98 V
grows at code 0111 to 1.07 mV at ff, 85 C, and the 100 mV supply step to
8.2 mV.

.. figure:: plot_trim.png

   Output and step against the code at 27 C and 1.8 V for the three
   processes (trim bench, run recorded in ``doc/plots.txt``).

Production trim
~~~~~~~~~~~~~~~

The target is the code-0000 output at tt, 27 C and 1.8 V: 1.2125 V.
The procedure runs at 27 C and 1.8 V with the part's own regulator input
on ``vref``:

1. Hold ``trim_in`` at 0000, raise ``en`` with the 1 MHz clock running, and
   wait for ``ready``.
2. Wait for the meter to settle: eight time constants of the output's
   0.52 MOhm with the load and the meter's capacitance (25 us with 1 pF
   and a 5 pF meter, 62 us with 10 pF), then read ``vref``.
3. Compute the code as (target reading - reading) / 5.6 mV, rounded to
   the nearest whole code (halves away from zero), and clamp it to -8 to +7.
4. Write the code to ``trim_in``, lower ``en`` for at least one clock
   period (1 us) and raise it again. Wait for ``ready`` and the meter as
   in steps 1 and 2 and read ``vref``.
5. If the reading still misses the target reading by more than 6 mV, move
   the code one step towards the target (within -8 to +7), cycle ``en``
   again and read once more.

The meter must have at least 1 GOhm of input resistance and at most 0.5
nA of leakage. It reads the output low by its divider with the 0.52 MOhm
source and by its leakage across that source, 0.63 and 0.26 mV for such a
meter, so the procedure compares the reading with the target reading,
1.21161 V, rather than with the target. A 10 MOhm meter would
read about 60 mV low and push every part to +7.

The trim bench runs this procedure on each mismatch sample, with the
sequencer in Icarus, the stated meter (1 GOhm, 5 pF, 0.5 nA) and 1 pF of
load. In the fresh-clone CI at commit 98701c2 the trimmed error against
the target reading was -2.50 to +2.54 mV over 20 samples at tt, and -2.80
to +2.19 mV over 10 samples each at the slow and fast processes, against
6 mV (0.5 %). The codes written ran from 1000 to 0100. One part needed
step 5: it read 1.25456 V at 0000, 43 mV high, missed the target reading
by 6.13 mV at the clamped code 1000, and ended 0.02 mV from it at 1001.

Trimmed accuracy and temperature coefficient
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

From 10,000 fixed-seed samples of the model, each trimmed by this
procedure at 27 C (model bench in the same CI run):

.. list-table::
   :header-rows: 1

   * - Corner
     - Within 0.5 % of the target
     - Within 60 ppm/C, ngspice terms
     - Within 60 ppm/C, resistor coefficient restored (core resistors
       only)
   * - tt
     - 99.97 %
     - 92.8 %
     - 86.3 %
   * - ss_cold
     - 99.89 %
     - 89.0 %
     - 91.5 %
   * - ff_hot
     - 99.99 %
     - 95.9 %
     - 81.6 %

The trim scales the PTAT term, so a constant error corrected at 27 C
leaves a tilt of about 2.75 ppm/C for each millivolt. The amplifier's
offset is such an error, and a part with a large offset that meets 60
ppm/C untrimmed can miss it trimmed. The trimmed TC is therefore not
guaranteed, and the design notes give the alternatives studied.

At transistor level (``make trim-tc``: each mismatch sample trimmed at
27 C and swept from -40 to 85 C at its code, ngspice terms, run at
commit 13ce2f8 and recorded in the design notes), 82 % of 50 samples
at tt, 85 % of 20 at ss_cold and 95 % of 20 at ff_hot meet 60 ppm/C at
1.8 V (82 %, 80 % and 95 % at 1.62 V), with the trimmed error within
-4.82 to +3.04 mV.

Yield before trim
-----------------

From 10,000 fixed-seed mismatch samples of the model at tt (model bench
in the fresh-clone CI at commit 98701c2), built from the kit's mismatch
of the pair, mirror, sources, pnp units and resistor units: the output
sigma is 11.6 mV (12.9 mV in the 50-sample transistor run, where one
sample sits 40 mV high), 84.3 % of parts lie inside 1.176 to 1.224 V,
94.1 % meet 60 ppm/C in ngspice terms and 91.2 % with the resistor
coefficient restored (core resistors only). The production trim above brings 99.97 % within
0.5 % of the target.

Drawn core
----------

.. list-table::
   :header-rows: 1

   * - Cell
     - Contents
     - Size
     - Area
   * - ``topal_pnp``
     - Q1, Q2 (8), Q3 (2) and 14 dummies, 5 by 5 common centroid
     - 24.18 by 21.78 um
     - 526.6 um2
   * - ``topal_res``
     - R1 (20 units) and R2 (79 fixed units and trim segments of 8, 4, 2 and 1) interdigitated, with end dummies
     - 222.14 by 9.51 um
     - 2112.6 um2
   * - ``topal_pair``
     - lvt input pair, a1 b1 b2 a2
     - 22.25 by 32.19 um
     - 716.2 um2

Each drawn cell is DRC clean (KLayout and Magic) and matches its
schematic in LVS. The amplifier's other devices, the branch sources,
the start-up and the power-down switches are not drawn yet.

.. figure:: layout_topal_pnp.png

   The pnp array.

.. figure:: layout_topal_res.png

   The split resistors.

.. figure:: layout_topal_pair.png

   The input pair.

Not characterised
-----------------

* Any DC load on ``vref``, and loads outside 1 to 10 pF.
* Supplies outside 1.62 to 1.98 V and temperatures outside -40 to 85
  C. The sequencer is timed at the kit's Liberty corners (1.60 V and 100
  C, 1.95 V and -40 C), which lie next to these ranges.
* The blocks that are not drawn (amplifier, sources, start-up,
  power-down), which are simulated as schematics with estimated wire
  loads.
* The spread of the temperature coefficient in transistors. Only the
  model gives it.
* Noise in the time domain, since ngspice's devices are silent in a
  transient, and the noise of the sequencer's clock, which ngspice can't
  analyse.
* Skewed process corners (sf, fs) and passives against transistors,
  which are run by ``make crossings`` outside the sign-off (design
  notes, "Corners at the crossings") but are not part of it. The supply
  rejection at DC falls to 48.2 dB at ff, 1.62 V and 85 C there (44.9 dB
  with the low passives of ff_hot).
