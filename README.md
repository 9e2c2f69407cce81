# TOPAL

TOPAL is a power-gated 1.2 V bandgap reference for SKY130. It sets the reference input of the always-on linear regulators in a battery power-management chip, so it runs on a few microamps while enabled, draws almost nothing in power-down, and wakes on a fixed schedule. The IP has two parts: the analog macro `topal`, which is transistor-level SPICE on the SKY130 kit, and the sequencer `topal_seq` in SystemVerilog, which releases power-down when `en` rises and raises `ready` 96 clock cycles later on a 1 MHz clock.

```
                         vdd
      +-------------+------------+----------------+
      |             |            |                |
     M1            M2        M3a  M3b        topal_amp: bias, tail, mirror,
      | a           | b          | vref       transconductor, diode on g, Cc
      |             |            +--- 1 to 10 pF  |
    Q1 (1)         R1           R2  <- trim       |
      |             |            |           topal_pair: lvt inputs a, b
     vss          Q2 (8)       Q3 (2)             |
                    |            |                |
                   vss          vss     g: gate of the diode, gates of M1 to M3b

   en, clk, trim_in --> topal_seq --> pd_n --> topal_pd (buffer, clamps)
                                  --> ready    topal_startup (senses vref, presets db)
                                  --> trim     topal_trim (segment switches of R2
                                               and of the drain resistors)
```

The amplifier holds the branch nodes `a` and `b` at the same voltage, so both core branches carry dVBE / R1 (0.5 uA at 27 C). The output branch is a replica at twice that current, and VREF = VBE3 + 2 (R2 / R1) dVBE with R1 of 20 res_xhigh_po units and R2 of 87. The load hangs on the output branch, outside the loop, so the loop does not see it. The amplifier's second stage is an NMOS transconductor whose current flows into a PMOS diode, one unit of the branch sources, and the diode's gate is the gate line `g`. The source-gate voltage of every branch source is therefore set by a current that does not depend on the supply, and a supply step moves `g` with `vdd` instead of landing on the output branch. M1 and M2 reach `a` and `b` through about 2 R2 each, so all four sources sit at the same source-drain voltage and the settled output hardly moves with the supply. While the output is below its start-up threshold, the start-up joins the first-stage output to the mirror diode and to a replica of the transconductor and feeds them from the bias, so the transconductor comes up near its operating current and the loop takes over from its operating point, once. In power-down every node of the macro is clamped to a rail, so a wake-up starts from the same state after any length of sleep. A 4-bit two's-complement code on `trim[3:0]` shorts segments of R2 and matching segments of the drain resistors of M1 and M2, in steps of about 5.6 mV at 27 C from -8 to +7, and 0000 gives the untrimmed output. The sequencer takes the code from `trim_in[3:0]` while `pd_n` is low and holds it while the macro is on. The design and its figures are explained in `doc/design_notes.rst`, and the review of the plan is in `doc/design_review.rst`.

## Results

Figures from `signoff run` on `signoff/topal.toml` in a fresh clone's `.ci/run` at commit 98701c2 on 2026-12-26 (empty HOME, plain system PATH, 8 cores). It ended rc 0 in 29 min 15 s (spec 1484 s, faults 214 s), with `topal`, `topal_pnp`, `topal_res` and `topal_pair` each SIGNOFF PASS, every row met but the stretch rows noise and trim_tc_yield, and all seven planted faults caught. A fresh clone of commit 11a41c3, which changes only documents and plots, gave the same verdicts in 28 min 16 s, and one of commit cae12fc (documents only) the same verdicts and figures in 34 min 7 s (spec 1698 s), over the 30-minute aim (`ci_time` in `signoff/pending`). The previous fresh clone, at commit ddf2deb, took 27 min 10 s (spec 1364 s) and failed tc_box at ff_hot, where one temperature point of the tc deck woke into a false state of ngspice at 3.23 V; the tc and vref decks now wake such a point again at other steps and print the count (`rewakes`, 0 in every run of this CI). Each figure is the worst over the corners, loads, supplies, temperatures, ramps, codes and samples that its row names. Every row of `signoff/topal.toml` simulates the drawn core (`topal_pnp`, `topal_res`, `topal_pair`) extracted with capacitance and every other block as schematic. signoff's own table still words these rows "met on the schematic", while its notes list the three drawn cells as extracted (a tool row in `signoff/pending`). Model figures come from the model bench (`model/bench.py`), which simulates its blocks in that same run.

| Row | Figure | Corner | Limit | Margin | Source | State |
|---|---|---|---|---|---|---|
| vref_typical | 1.2125 V | tt | 1.176 to 1.224 V | 11.5 mV | extracted | met |
| vref_corners | 1.2085 to 1.2125 V | all, 1 and 10 pF | 1.14 to 1.26 V | 47.5 mV | extracted | met |
| vref_spread | sigma 12.9 mV, 50 samples | tt | 20 mV | 7.1 mV | extracted | met |
| tc_box | 41.0 ppm/C | ss_cold (tt 35.6, ff_hot 29.7) | 60 ppm/C | 19.0 ppm/C | extracted | met |
| idd_on | 3.655 uA | tt | 6 uA | 2.34 uA | extracted | met |
| idd_pd | 0.170 nA | ff_hot | 100 nA | 99.8 nA | extracted | met |
| loop_pm | 57.0 deg | ff_hot, 10 pF | 45 deg | 12.0 deg | extracted | met |
| startup_vref | 1.2085 to 1.2125 V | all | 1.14 to 1.26 V | 47.5 mV | extracted | met |
| wake_time | 55.6 us | ss_cold, 10 pF | 80 us | 24.4 us | extracted | met |
| ready_time | 97.6 us | all | 128 us | 30.4 us | extracted | met |
| ready_settled | 0.001 % | ss_cold, 10 pF | 1 % | 0.999 % | extracted | met |
| model_agreement | 0.129 mV | tt | 2 mV | 1.87 mV | model | met |
| logic_bench | 0 failures | RTL | 0 | 0 | logic bench | met |
| flow_setup | 497.71 ns | slow | 0 ns | 497.71 ns | routed, sky130hd | met |
| flow_hold | 0.069 ns | slow (removal, en to sync[1]) | 0 ns | 0.069 ns | routed, sky130hd | met |
| flow_violations | 0 | | 0 | 0 | routed, sky130hd | met |
| psrr_dc (stretch) | 62.8 dB | ff_hot (tt 66.4, ss_cold 70.0) | 50 dB | 12.8 dB | extracted | met; 44.9 dB at ff, 1.62 V, 85 C between the corners, pending |
| noise (stretch) | 42.9 uV rms | ff_hot (tt 42.4, ss_cold 41.1) | 30 uV rms | 12.9 uV over | model, estimate from .noise | missed, pending |
| line_step | 4.8 mV | ss_cold, 1 pF | 60 mV | 55.2 mV | extracted | met, binding |
| line_step_fast | 18.5 mV | ss_cold, 1 pF | 60 mV | 41.5 mV | extracted | met, binding |
| line_step_small | 6.1 mV | ff_hot, 1 pF | 12 mV | 5.9 mV | extracted | met, binding |
| line_dc | 0.54 mV | ff_hot, 85 C | -1.2 to 1.2 mV | 0.66 mV | extracted | met, binding |
| startup_overshoot | 16.7 mV | ff_hot, 1.62 V, 85 C, 1 pF, 100 us ramp | 25 mV | 8.3 mV | extracted | met, binding |
| startup_overshoot_slow | 12.1 mV | tt, 1 pF, 1 ms ramp | 25 mV | 12.9 mV | extracted | met, binding |
| wake_overshoot | 13.5 mV | ff_hot, 1.62 V, 85 C, 1 pF | 25 mV | 11.5 mV | extracted | met, binding |
| wake_dip | 7.63 mV | ff_hot, 1.98 V, 85 C, 1 pF | 25 mV | 17.4 mV | extracted | met, binding |
| wake_overshoot_spread | 12.1 to 15.6 mV, 20 samples | ff_hot, 1.62 V, 85 C, 1 pF | 25 mV | 9.4 mV | extracted | met, binding |
| reenable_vref_300n, reenable_vref_5u | 1.2067 to 1.2112 V | all | 1.14 to 1.26 V | 48.8 mV | extracted | met, binding |
| reenable_time_300n, reenable_time_5u | 24.6 us | ss_cold, 1.62 V, -40 C | 80 us | 55.4 us | extracted | met, binding |
| reenable_overshoot_300n, reenable_overshoot_5u | 13.6 mV | ff_hot, 1.62 V, 85 C | 25 mV | 11.4 mV | extracted | met, binding |
| reenable_dip_300n, reenable_dip_5u | 7.50 mV | ff_hot, 1.98 V, 85 C | 25 mV | 17.5 mV | extracted | met, binding |
| startup_spread | 1.181 to 1.2514 V, 20 samples each | ss_cold and ff_hot | 1.14 to 1.26 V | 8.6 mV | extracted | met |
| wake_overshoot_code | 12.7 mV at 0111 | ff_hot, 1.62 V, 85 C, 1 pF | 25 mV | 12.3 mV | extracted | met, binding |
| line_step_small_code | 8.2 mV at 0111 | ff_hot, 85 C, 1 pF | 12 mV | 3.8 mV | extracted | met, binding |
| line_dc_code | 1.07 mV at 0111 | ff_hot, 85 C, 1 pF | -1.2 to 1.2 mV | 0.13 mV | extracted | met, binding |
| loop_pm_code | 57.2 deg at 1000 | ff_hot, 10 pF | 45 deg | 12.2 deg | extracted | met, binding |
| trim_step_min | 5.518 mV | ss, 27 C, 1.8 V | above 0 mV | 5.518 mV | extracted | met, binding |
| trim_step_max | 5.755 mV | ss, 27 C, 1.8 V | 7 mV | 1.245 mV | extracted | met, binding |
| trim_range_low | -44.92 mV | tt, 27 C, 1.8 V | -38 mV | 6.92 mV | extracted | met, binding |
| trim_range_high | +39.12 mV | ss, 27 C, 1.8 V | 38 mV | 1.12 mV | extracted | met, binding |
| trim_error | -2.50 to +2.54 mV, 20 samples | tt, 27 C, 1.8 V | -6 to 6 mV | 3.46 mV | extracted and sequencer | met, binding |
| trim_error_corners | -2.80 to +2.19 mV, 10 samples each | ss and ff, 27 C, 1.8 V | -6 to 6 mV | 3.20 mV | extracted and sequencer | met, binding |
| trim_tc_yield (stretch; resistor TC restored on the core resistors only) | 81.6 % | ff_hot (tt 86.3, ss_cold 91.5) | 99 % | 17.4 % under | model | missed, pending |
| trim_window (stretch) | 99.89 % | ss_cold (tt 99.97, ff_hot 99.99) | 99.73 % | 0.16 % | model | met |
| vref_drawn_pnp, vref_drawn_res, vref_drawn_pair | 1.2085 to 1.2125 V each | all | 1.14 to 1.26 V | 48.5 mV | one cell extracted | met, DRC and LVS clean |
| area_pnp, area_res, area_pair | 526.6, 2112.6, 716.2 um2 | | | | layout | drawn |

The rows from line_step down are the project's own, in `signoff/topal.toml`. The wake and start-up rows sweep the supply (1.62 and 1.98 V), the temperature (-40 and 85 C) and the load (1 and 10 pF) at each corner's process, the re-enable rows the supply and temperature with 1 pF, and line_dc the temperature, so they reach the crossings of the ranges that the three corners miss. The rows that end in _code run the trim's extreme codes where they move the figure most. The trim rows run at 27 C and 1.8 V, the production test's conditions, at each corner's process. trim_error runs the production procedure of the datasheet on each mismatch sample, with the sequencer in Icarus and the stated meter on `vref`. The seven planted faults (`signoff/topal.toml`, patches in `tests/faults/`) are caught in CI: cc_small by loop_pm, m3b_length and preset_on_bz by vref_typical, trim_bits_swapped by trim_step_min, seq_en_sync_clear and seq_trim_follows by logic_bench, and pnp_q1_off_centre by the layout test. `signoff/pending` also lists the finds that no row covers yet: the supply rejection at DC at ff, 1.62 V, 85 C between the corners (44.9 dB, against the stretch row's 50 dB), and the short dips of the resistor nodes below `vss` at the edges of `pd_n` (17 mV at most for about 100 ns). The 1 ms ramp at the slow process, 1.98 V and 85 C now overshoots by 14.3 mV (0 to 23.8 mV over 20 mismatch samples) since the drive limit is referred to the bias current, and the settled line shift at code 0111 and mismatch sample 18 are explained in the design notes.

### The model

`model/topal_model.py` solves VREF = VBE3 + K (dVBE - vid) at each temperature from block runs at the same corner: the pnp array at its branch currents, the resistors, the branch sources against the gate line and the amplifier's transfer, which carries its finite gain and offset in vid. It agrees with the macro's own temperature sweep to 0.129 mV at tt (model_agreement in the same CI run).

ngspice drops the temperature coefficient of the res_xhigh_po body (a unit reads the same resistance at -40, 27 and 85 C), and a bench can't put it back, so every TC figure in the table above lacks it. The model restores the kit's coefficient on R1, R2 and the drain resistors of M1 and M2, but not on the amplifier's bias resistor, so its restored figures understate the silicon TC; they stand beside the ngspice figure. The transistor column is the tc row of the same CI run; the model columns are from `signoff sim signoff/topal.toml model` at each corner on the circuits of commit 9dc1601 (2026-12-27), whose trim_tc_yield, noise and restored TC read as in that run:

| Corner | tc_box in ngspice (transistors) | Model, ngspice terms | Model with the resistor TC restored |
|---|---|---|---|
| tt | 35.6 ppm/C | 35.8 ppm/C | 35.0 ppm/C |
| ss_cold | 41.0 ppm/C | 41.1 ppm/C | 30.6 ppm/C |
| ff_hot | 29.7 ppm/C | 29.8 ppm/C | 39.3 ppm/C |

Yield comes from 10,000 fixed-seed samples of the model, built from the kit's mismatch of the pair, mirror, sources, pnp units and resistor units as measured on 200 separate instances of each (same run). At tt the output sigma is 11.6 mV. Before trim 84.3 % of the samples lie inside 1.176 to 1.224 V, 94.1 % meet 60 ppm/C in ngspice terms and 91.2 % with the resistor coefficient restored (core resistors only). The model then runs the production trim on every sample: 99.97 % end within 0.5 % of the target, and 92.8 % meet 60 ppm/C in ngspice terms and 86.3 % with the coefficient restored (81.6 % at ff_hot), because the trim scales only the PTAT term and turns the amplifier's nearly constant offset into a tilt.

The output noise from 0.1 to 10 Hz is an estimate from ngspice's `.noise` of the whole macro, with the thermal noise of the resistor bodies (which ngspice treats as silent) added by the model: 42.4 uV rms at tt and 42.9 uV at worst, against the 30 uV stretch row. The branch sources now give most of it, and the row stays open with eight recorded attempts in the design notes.

The datasheet for users of the macro is `doc/datasheet.rst`, with plots drawn by `doc/plots.py` (`make plots`) from the runs that `doc/plots.txt` records.

Every open item is listed in `signoff/pending`, which CI prints.

## Layout

The matched core is drawn by `layout/topal_core.py` (`make layout`), which writes `build/gds/topal_pnp.gds`, `topal_res.gds` and `topal_pair.gds`. The resistors and the pfets come from Magic's device generators, run in batch into `build/layout/`, and the pnp units from the kit's fixed pnp_05v5 cell. `make layout-png` redraws the pictures below from the written GDS. Each cell passes the kit's KLayout DRC deck, Magic's full rules and LVS in `signoff run signoff/topal_pnp.toml` (and `topal_res`, `topal_pair`).

| Cell | Ports | Size | Area |
|---|---|---|---|
| topal_pnp | e1 e2 e3 vss | 24.18 by 21.78 um | 526.6 um2 |
| topal_res | b e2 vref t8 t4 t2 t1 e3 vss | 222.14 by 9.51 um | 2112.6 um2 |
| topal_pair | tail ina inb da db | 22.25 by 32.19 um | 716.2 um2 |

The pnp array is 5 by 5 units at a 4.45 um pitch. Q1 sits at the centre, the eight units of Q2 fill the rest of the inner 3 by 3, and the two units of Q3 sit at the middle of the top and bottom rows, so both groups share Q1's centre. The other 14 ring units are dummies. A metal 1 sheet ties every base, collector and dummy emitter to `vss`, and the active emitters come up through holes in it to metal 2.

![topal_pnp](doc/layout_topal_pnp.png)

The resistors are one row of 116 res_xhigh_po_1p41 stripes (l = 3.8 um, 1.89 um pitch) inside one guard ring, drawn below in three pieces from left to right. Every group is mirrored about the row's axis, which lies between the two middle stripes. The 20 units of R1 are spread evenly along the row. R2's trim segments (T8, T4, T2 and T1, marked like R1) take the free places nearest the axis, and the 79 fixed units of R2 fill the rest. The single unit of T1 sits just right of the axis and one fixed unit just left of it, so T1 lies half a pitch (0.945 um) from the common centroid and the fixed part 0.012 um. Each node of the chains is one metal 2 wire over the pads of one side of the row, and wires that don't overlap share a track (four tracks over the bottom pads and five over the top ones). R2 snakes through its segments, so each tap leaves at the row end where its segment turns: `t8` and `t2` on the right, `t4` and `t1` on the left. The end stripes are dummies shorted to the guard ring, which is `vss`.

![topal_res](doc/layout_topal_res.png)

The pair is four fingers of 30 by 4 um in the order a1 b1 b2 a2, on one n-tap ring tied to `tail`. The right two fingers are mirrored, so the cell is symmetric about its centre line and both sides share one centroid. Metal 2 buses carry `tail`, `da` and `db` across the fingers, with `ina` on the lower gate contacts and `inb` on the upper ones.

![topal_pair](doc/layout_topal_pair.png)

## Tools

The project needs `signoff`, the sign-off command installed on the design machine, together with ngspice, Icarus Verilog, Magic, KLayout and its Python module, the stock OpenROAD flow at `$FLOW_HOME` (OpenROAD, Yosys) and the SKY130 kit under `$PDK_ROOT`. Python needs numpy, scipy, matplotlib and pytest (`requirements.txt`), which `make` installs into its own environment under `build/venv` on first use, because an externally managed system Python refuses `pip install` (PEP 668). Debian's `python3-venv` must be present for that. The last line of `signoff run` is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

## Set-up

Build the sequencer, its testbenches and the drawn core, run every bench at the typical corner and print the figures as one table (the main job):

```
make sim
```

Run the tests:

```
make test
```

Both commands create the Python environment `build/venv` from `requirements.txt` if it is missing and run from it, with its `bin` first on the path, so signoff's bench scripts use it too. `make sim` runs vref, tc, power, loop, startup, wake, wake_pd, reenable, psrr, line, trim, trim_search, zout, the model bench, the logic bench and the flow at tt without mismatch samples, on two cores (`make sim SIGNOFF_JOBS=8` takes more), prints every figure as signoff reports it and then the table of rows, and fails when a bench fails. `make plots` redraws the datasheet plots from fresh runs and records them in `doc/plots.txt`. `make crossings` runs the benches at the corners where the specification's ranges cross, which `crossings/topal.toml` adds, prints each row's figure at each corner, and is not part of CI.

CI (`.ci/run`) installs the Debian packages it uses, builds with `make`, runs `make test`, then `make signoff`, which runs `signoff run` on every configuration in `signoff/` from the same environment.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a file, and the parents `topal_open` and `topal` |
| benches/ | ngspice decks and the wake and line measurements |
| model/ | the Python model, its command bench and the block decks that the bench fills in |
| rtl/ | `topal_seq` |
| tb/ | the sequencer's self-checking testbench, its reset test and the logic bench script |
| flow/ | the OpenROAD flow configuration and constraints of `topal_seq`, and the script that runs it |
| layout/ | the klayout.db script of the drawn core and the centroid check of its GDS |
| signoff/ | the configurations, the copied limits and the pending list |
| crossings/ | the configuration of the corners where the specification's ranges cross |
| tests/ | pytest for the model, the measurements, the flow and logic readers, the plots and the centroid check, their cases in tests/cases, and the planted faults in tests/faults |
| doc/ | datasheet, design review, design notes, the plot script with its record, and the plots and layout pictures |

`circuits/topal_res.spice` is written by `circuits/topal_res.py`, and `doc/plots.txt` and the `doc/plot_*.png` files by `doc/plots.py`. Every other netlist is hand-written.
