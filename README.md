# TOPAL

TOPAL is a power-gated 1.2 V bandgap reference for SKY130. It sets the reference input of the always-on linear regulators in a battery power-management chip, so it runs on a few microamps while enabled, draws almost nothing in power-down, and wakes on a fixed schedule. The IP has two parts: the analog macro `topal`, which is transistor-level SPICE on the SKY130 kit, and the sequencer `topal_seq` in SystemVerilog, which releases power-down when `en` rises and raises `ready` 96 clock cycles later on a 1 MHz clock.

```
                         vdd
      +-------------+------------+----------------+
      |             |            |                |
     M1            M2        M3a  M3b        topal_amp: bias, tail, mirror,
      | a           | b          | vref       second stage, Cc
      |             |            +--- 1 to 10 pF  |
    Q1 (1)         R1           R2                |
      |             |            |           topal_pair: lvt inputs a, b
     vss          Q2 (8)       Q3 (2)             |
                    |            |                |
                   vss          vss     g: amplifier output, gates of M1 to M3b

   en, clk --> topal_seq --> pd_n --> topal_pd (buffer, clamps)
                         --> ready    topal_startup (senses vref and the bias)
```

The amplifier holds the branch nodes `a` and `b` at the same voltage, so both core branches carry dVBE / R1 (0.5 uA at 27 C). The output branch is a replica at twice that current, and VREF = VBE3 + 2 (R2 / R1) dVBE with R1 of 20 res_xhigh_po units and R2 of 87. The load hangs on the output branch, outside the loop, so the loop does not see it. The design and its figures are explained in `doc/design_notes.rst`, and the review of the plan is in `doc/design_review.rst`.

## Results

Figures from the schematic, run `signoff run signoff/topal.toml` at commit 356d71d on 2026-12-25. Each is the worst over the corners and loads that its row names. The core is not drawn yet, so rows that the specification judges on the extracted core are judged on the schematic for now.

| Row | Figure | Corner | Limit | State |
|---|---|---|---|---|
| vref_typical | 1.2133 V | tt | 1.176 to 1.224 V | met |
| vref_corners | 1.2098 to 1.2133 V | all, 1 and 10 pF | 1.14 to 1.26 V | met |
| vref_spread | sigma 12.1 mV, 50 samples | tt | 20 mV | met |
| tc_box | 48.2 ppm/C | ss_cold (tt 36.2, ff_hot 26.7) | 60 ppm/C | met on the schematic, pending extraction |
| idd_on | 3.44 uA | tt | 6 uA | met on the schematic, pending extraction |
| idd_pd | 0.17 nA | ff_hot | 100 nA | met |
| loop_pm | 73.9 deg | ff_hot, 1 pF | 45 deg | met on the schematic, pending extraction |
| startup_vref | 1.2098 to 1.2133 V | all | 1.14 to 1.26 V | met |
| wake_time | 45.2 us | ss_cold, 10 pF | 80 us | met |
| ready_time | 97.5 us | all | 128 us | met |
| ready_settled | 1.0e-4 % | ss_cold, 1 pF | 1 % | met |
| psrr_dc (stretch) | 44.6 dB | ss_cold (tt 51.3, ff_hot 54.8) | 50 dB | missed, pending |
| model_agreement | not built | tt | 2 mV | pending |
| noise (stretch) | not built | | 30 uV rms | pending |
| logic_bench | not built | | 0 failures | pending |
| flow_setup, flow_hold, flow_violations | not built | | 0 ns, 0 ns, 0 | pending |
| area_pnp, area_res, area_pair (stretch) | not drawn | | | pending |

ngspice drops the temperature coefficient of res_xhigh_po (a unit reads the same resistance at -40, 27 and 85 C), and a bench cannot put it back. The TC figures above therefore exclude it. The Python model will give the estimate with the kit's coefficient restored.

Every open item is listed in `signoff/pending`, which CI prints.

## Tools

The project needs `signoff`, the sign-off command installed on the design machine, together with ngspice, Icarus Verilog and the SKY130 kit under `$PDK_ROOT`. The last line of `signoff run` is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

## Set-up

Build the sequencer for the wake bench, run the typical-corner benches and print their figures as one table (the main job):

```
make sim
```

Run the tests:

```
make test
```

`make sim` runs vref, tc, power, loop, startup, wake and psrr at tt without mismatch samples, on two cores (`make sim SIGNOFF_JOBS=8` takes more), and fails when a bench fails or prints no figures. `make crossings` runs the benches at the corners where the specification's ranges cross, which `crossings/topal.toml` adds, and is not part of CI.

CI (`.ci/run`) installs what it uses, builds with `make`, runs `make test`, then runs `signoff run` on every configuration in `signoff/`.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a file, and the parents `topal_open` and `topal` |
| benches/ | ngspice decks and the wake measurement |
| rtl/ | `topal_seq` |
| signoff/ | the configuration, the copied limits and the pending list |
| tests/ | pytest for the wake measurement, with its cases in tests/cases |
| doc/ | design review and design notes |

`circuits/topal_res.spice` is written by `circuits/topal_res.py`. Every other netlist is hand-written.
