# anistringdac

anistringdac is a self-calibrating 8-bit voltage DAC with its own nanopower reference, for an ultra-low-power sensor SoC that sets comparator thresholds and bias levels with it.
An all-PMOS five-transistor reference is buffered up to a 0.9 V span across a 256-unit res_high_po string.
A binary transmission-gate tree picks one tap straight from the code pins, and a two-stage Miller follower drives the output.
At start-up a small SystemVerilog sequencer trims the follower's offset by a 5-bit successive-approximation search through an inverter-chain digitizer.
A power-down pin PD turns every analog block off, the reference included, and pulls OUT to VSS. The wake restarts the reference through its kick and closes the loop with the trim that the sequencer kept, without a new search.
It uses SKY130 1.8 V devices only, from 1.62 to 1.98 V and 0 to 70 C.

```
 +---------+ VREF  +--------+ VTOP   +-------------+ TAP  +-------------+
 | vref_5t |------>| refbuf |------->|  dac_core   |----->|   outbuf    |--+--> OUT
 +---------+       +--------+        | 256 x R     | MID  | trim, cal   |  |    10 pF
   ^    ^             ^              | 8-level     |----->| switches    |  |
   |    | IBN_KICK    | IBN_REF      | TG tree     |      +-------------+  |
   |  +---------+-----+              +-------------+        ^  ^     ^     |
   |  | bias_gen|------------------------- IBN_OUT ----------+  |     |     |
   |  +---------+                          ^ CODE[7:0]         |     |     v
   | KICK                                    from the SoC  TRIM[4:0]  CAL  +-----------+
   |      CLK, RST_N, PD  +----------+ -----------------------+-----+    | digitizer |
   +----------------------| cal_ctrl | <--------------- DIG --------------|           |
              READY <-----|          | ---------------- DIG_EN ---------->+-----------+
                          +----------+
```

## Results

Every analog block is drawn by its own gdstk script in `layout/` and signed off on its own Magic extraction by a configuration of kind analog in `signoff/`. Every bench of the models configuration simulates those extractions, with resistor mismatch active in the core.
The rows come from `.ci/run` on a clean clone of 23486ea on 2026-12-26, in which `signoff run` ended SIGNOFF PASS on all seven configurations in `signoff/`.
A clean clone of d341f6e, whose core layout widens the tree's LVTN only and extracts to the same netlist, ran `.ci/run` green again on 2026-12-27, with SIGNOFF PASS on all seven configurations and every row's figure the same.
The datasheet (`doc/datasheet.md`) gives the same rows with the start-up and power-down timing, the area and the main curves.
The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, 0 C, high R and C), ff_hot (1.98 V, 70 C, low R and C) and the project's fs_hot (fast NMOS, slow PMOS, 1.98 V, 70 C, low R and C) and sf_cold (slow NMOS, fast PMOS, 1.62 V, 0 C, high R and C).
The worst figure over corners, supplies and mismatch samples is given with where it occurred.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| endpoint INL, codes 8 to 247, 20 mismatch runs per corner | at most 0.5 LSB | 0.123 LSB | ss_cold sample 16 | met |
| whole circuit, endpoint error at 8, 64, 128, 192, 247, tt | at most 0.5 LSB | 0.028 LSB | tt | met |
| whole circuit, endpoint error, every corner | at most 0.5 LSB | 0.036 LSB | sf_cold | met |
| supply ramp to READY and OUT within 1 LSB | at most 2 ms | 1.165 ms | ss_cold | met |
| supply ramp to VREF within 1/256 | at most 2 ms | 0.896 ms | sf_cold | met |
| offset after calibration, 20 mismatch runs per corner | within 1.5 mV | 0.795 mV | ff_hot sample 20 | met |
| offset before trim (printed beside it) | none | -1.76 to 1.14 mV | | stretch |
| full-scale box TC, 0 to 70 C, at 1.62, 1.8 and 1.98 V | at most 250 ppm/C | 163.5 ppm/C | fs_hot, 1.62 V | met |
| full-scale line regulation, 1.62 to 1.98 V | at most 0.5 %/V | 0.443 %/V | ff_hot | met, stretch |
| code step 16 to 240 into 10 pF, to 0.5 LSB | at most 20 us | 9.35 us | ss_cold | met |
| reference buffer phase margin, string load | at least 55 deg | 78.9 deg | ff_hot | met |
| output buffer phase margin, 10 pF, codes 8, 128, 247 | at least 55 deg | 75.9 deg | fs_hot | met |
| supply current after ready, tt | at most 20 uA | 8.40 uA | tt | met |
| full-scale output noise, 1 Hz to 100 kHz, from .noise | at most 500 uVrms | 239 uVrms | ss_cold | met, stretch |
| model RMS INL less transistor RMS INL, mean of 20 runs at tt | within 0.15 LSB | 0.0013 LSB | tt | met |
| failures of the self-checking logic bench (395 cases, 5,135 wakes) | 0 | 0 | RTL | met |
| unknown outputs after reset in Icarus | 0 | 0 | RTL | met |
| violations left by the stock OpenROAD flow | 0 | 0 | flow | met |
| worst setup or hold slack, slow corner, 5% derate | at least 0 ns | 0.228 ns | ss, 1.60 V, 100 C | met |
| worst setup or hold slack, fast corner, 5% derate | at least 0 ns | 0.085 ns | ff, 1.95 V, -40 C | met |

The project's own rows of the models configuration in the same run:

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| endpoint INL at fs_hot, 20 mismatch runs | at most 0.5 LSB | 0.098 LSB | fs_hot sample 16 | met |
| output buffer pair VSD at code 8, 20 runs per corner | at least 5 kT/q | 7.18 kT/q | fs_hot sample 9 | met |
| INL staircase against an operating point at code 128 | within 50 uV | 30.7 uV | ss_cold sample 9 | met |
| INL staircase against an operating point at code 9 | within 50 uV | 11.2 uV | ss_cold sample 9 | met |
| supply ramp to READY and OUT within 1 LSB, 3 mismatch runs at tt | at most 2 ms | 1.165 ms | tt sample 2 | met |
| supply ramp to VREF within 1/256, 3 mismatch runs at tt | at most 2 ms | 0.372 ms | tt sample 2 | met |
| change of OUT and of VREF over the last 300 us before the code sequence | at most 100 uV | 7.6 uV | sf_cold | met |
| output buffer phase margin with DR13's 10 degrees over 55 | at least 65 deg | 75.9 deg | fs_hot | met |
| transistor RMS INL over the model's expected RMS INL, mean of 20 runs at tt | 0.75 to 1.33 | 0.960 | tt | met |
| output buffer trim step at mid scale, no mismatch | 0.6 to 1.0 mV | 0.875 mV | ff_hot (0.828 mV at least) | met |
| full-scale box TC with 20% margin (DR14), at 1.62, 1.8 and 1.98 V | at most 200 ppm/C | 163.5 ppm/C | fs_hot, 1.62 V | met |
| full-scale line regulation held as a gate (DR14) | at most 0.5 %/V | 0.443 %/V | ff_hot | met |
| supply ramp to VREF within VREF/256, reference and bias alone (DR15) | at most 1.0 ms | 0.694 ms | sf_cold | met |
| reference voltage | 0.45 to 0.72 V | 0.482 to 0.700 V | sf_cold, fs_hot | met |
| reference current, no cap, not below its 34.7 pA at sf_cold before the resize | at least 0.0347 nA | 0.0551 nA | sf_cold | met |
| reference buffer phase margin with 10 degrees over 55 (DR20) | at least 65 deg | 78.9 deg | ff_hot | met |
| supply current with PD high, tt | at most 50 nA | 2.48 nA | tt | met |
| supply current with PD high, every corner | at most 100 nA | 3.60 nA | fs_hot | met |
| OUT with PD high | at most 1 mV | 2.65 uV | fs_hot | met |
| PD rising to READY low, without a clock edge | at most 2 us | 0.97 us | fs_hot | met |
| PD falling to READY high and OUT within 1 LSB | at most 2 ms | 1.029 ms | fs_hot | met |
| change of TRIM over power-down and wake | 0 | 0 | every corner | met |
| change of OUT at codes 8, 128, 247 over the wake | at most 0.5 LSB | 0.073 LSB | sf_cold | met |

Each drawn block's own configuration, in the same run, at tt, ss_cold and ff_hot and, where named, the project's fs_hot and sf_cold:

| Configuration | Row | Limit | Worst | Where | Status |
|---|---|---|---|---|---|
| `vref_5t.toml` | vref_tc: box TC of VREF, the drawn reference alone, at 1.62, 1.8 and 1.98 V | at most 250 ppm/C | 163.1 ppm/C | fs_hot, 1.62 V | met |
| `vref_5t.toml` | vref_tc_margin: the same with 20% margin (DR14) | at most 200 ppm/C | 163.1 ppm/C | fs_hot, 1.62 V | met |
| `vref_5t.toml` | vref_line_reg: line regulation of VREF | at most 0.5 %/V | 0.441 %/V | ff_hot | met |
| `vref_5t.toml` | vref_level: VREF | 0.45 to 0.72 V | 0.482 to 0.700 V | sf_cold, fs_hot | met |
| `bias_gen.toml` | sink_low, sink_high: each sink within 250 nA +-30% | 175 to 325 nA | 206.3 to 291.7 nA | ss_cold, ff_hot | met |
| `bias_gen.toml` | sink_startup: smallest sink 200 us after the supply ramp | at least 175 nA | 206.3 nA | ss_cold | met |
| `bias_gen.toml` | supply_current: the block and its sinks | at most 1.5 uA | 1.436 uA | ff_hot | met |
| `refbuf.toml` | refbuf_pm: phase margin with the drawn core as its load | at least 55 deg | 77.1 deg | ff_hot | met |
| `refbuf.toml` | refbuf_pm_margin: the same with DR20's 10 degrees over 55 | at least 65 deg | 77.1 deg | ff_hot | met |
| `dac_core.toml` | core_inl: the drawn core alone, VTOP 1.04 V | at most 0.5 LSB | 8.9e-4 LSB | ff_hot | met |
| `outbuf.toml` | outbuf_pm: phase margin into 10 pF, inputs at 24 mV, 0.45 V and 1.05 V | at least 55 deg | 75.0 deg | ff_hot | met |
| `outbuf.toml` | outbuf_pm_margin: the same with DR13's 10 degrees over 55 | at least 65 deg | 75.0 deg | ff_hot | met |
| `digitizer.toml` | trip_window: trip point less VDD/2 | within 0.25 V | -0.120 V | sf_cold | met |
| `digitizer.toml` | trip_polarity, off_current: DIG rises with IN, current with EN low | +1, at most 10 nA | +1, 0.62 nA | fs_hot | met |

Every block's configuration also passed DRC in KLayout's and Magic's decks, LVS and extraction:

| Block | Area from lvs | Extracted wiring | Estimated wire loads it replaced |
|---|---|---|---|
| vref_5t | 1,467 um2 | 148 fF | 11 fF |
| bias_gen | 4,305 um2 | 205 fF | 12 fF |
| refbuf | 5,074 um2 | 437 fF | 19 fF |
| dac_core | 69,241 um2 | 6,726 fF | drawn before |
| outbuf | 34,830 um2 | 2,656 fF | 21 fF |
| digitizer | 771 um2 | 79 fF | 6 fF |

Other figures of the same run:

| Figure | tt | ss_cold | ff_hot | fs_hot | sf_cold | Bench figure |
|---|---|---|---|---|---|---|
| VREF | 0.577 V | 0.496 V | 0.678 V | 0.700 V | 0.482 V | `system.vref_final_v` |
| VTOP (full span) | 0.899 V | 0.772 V | 1.056 V | 1.090 V | 0.751 V | `system.vtop_final_v` |
| reference current | 32.4 nA | 0.219 nA | 2.85 uA | 6.96 uA | 55.1 pA | `vref_ramp.iref_na` |
| reference current with PD high | 2.05 pA | 1.73 pA | 3.42 pA | 3.55 pA | 1.70 pA | `vref_ramp.iref_pd_pa` |
| supply current after ready | 8.40 uA | 6.87 uA | 13.2 uA | 17.3 uA | 6.88 uA | `system.iq_ua` |
| supply current with PD high | 2.48 nA | 2.18 nA | 3.27 nA | 3.60 nA | 2.19 nA | `system.ipd_na` |
| PD falling to READY high and OUT within 1 LSB | 1.029 ms | 1.029 ms | 1.029 ms | 1.029 ms | 1.029 ms | `system.t_wake_ms` |
| final TRIM, nominal netlist, before and after the wake | 15, 15 | 15, 15 | 15, 15 | 15, 15 | 15, 15 | `system.trim_pre`, `system.trim` |
| minimum supply, line regulation within 0.5 %/V | 1.22 V | 1.24 V | 1.40 V | 1.46 V | 1.30 V | `linereg.vdd_min_v` |
| loop gain at code 8, sample 1 | 88 | 79 | 89 | 67 | not run | `inl.loop_gain_8` |
| comparator decision level as a closed-loop offset, 20 mismatch runs | -0.346 to -0.276 mV | -0.342 to -0.262 mV | -0.358 to -0.296 mV | not run | not run | `offset.decision_mv` |

The resized reference gives 0.577 V at tt, and refbuf's divider (14 units of four segments, tapped 9 units up) sets the span to 0.899 V from it.
The span follows VREF over process, from 0.751 V at sf_cold to 1.090 V at fs_hot.
The supply current with PD high is leakage of devices that are off, now within 3.6 nA at every corner, since the code and trim inverters are at L 0.5.
The notes in `doc/notes/` give the block-level figures and each block's layout, each with the bench or run that made it, and `doc/notes/crossings.md` the runs at the crossings of the operating ranges.

### CPU

The last clean-clone run of `.ci/run`, of d341f6e on 2026-12-27, took 99.8 minutes on 8 cores and 748 CPU-minutes (time's user figure), over the project's 75 minutes on 8 cores and within CI's 120.
Its 80 INL samples took 228 to 359 s each (mean 273 s), the 20 runs of the model bench 393 to 467 s and the 8 whole-circuit runs 562 to 687 s. The simulated netlists were those of 23486ea, and the machine was slower that day: two INL samples at tt took 523 CPU-s on a clean copy of 899971b and 522 CPU-s on one of d341f6e, run side by side (`signoff sim signoff/anistringdac.toml inl --corner tt --samples 2 -j 2` under `/usr/bin/time`, with the same loop gain at code 8), about 261 s a sample against the 177 to 188 s of the day before in the table below.
The run of 23486ea on 2026-12-26 took 78.2 minutes on 8 cores and 587 CPU-minutes.
In that run the 80 INL samples took 173 to 325 s each with all 8 cores busy (mean 227 s), the 20 runs of the model bench 270 to 348 s, the 8 whole-circuit runs 455 to 537 s, and the five planted faults of the models configuration 174 s. The drawn blocks' configurations ran beside it, the core's rows in 12 minutes and refbuf's in 7 (run times from the times of each run's deck and log files, and from signoff's report).
The first clean-clone run with every block drawn (478a74e), before the block configurations ran beside the models configuration, took 84.8 minutes and 576 CPU-minutes with the same figure in every row.

Each layout key brings its block's extraction into every bench of the models configuration. An INL sample at tt after each key (DR17), from `signoff sim signoff/anistringdac.toml inl --corner tt --samples 2 -j 2` on a clean copy of each commit, each sample's deck then run again by hand under `/usr/bin/time` with ngspice's `rusage` for the iteration count:

| Models configuration | Commit | CPU, two samples | Newton iterations |
|---|---|---|---|
| the core drawn, the code inverters at L 0.5 | 9049bab | 129, 124 s | 19,729, 19,674 |
| and bias_gen | b8afb6d | 119, 126 s | 19,667, 19,647 |
| and the digitizer | 8c606e8 | 131, 134 s | 19,667, 19,647 |
| and outbuf | d566a4d | 176, 171 s | 19,519, 19,797 |
| and vref_5t | 08d050c | 155, 158 s | 19,692, 19,639 |
| and refbuf | dbc3615 | 197, 195 s | 19,828, 19,529 |

Each line ran beside other simulations on this machine, so the CPU scatters by tens of percent between lines: the vref_5t and refbuf lines, run again side by side, gave 179 and 184 s and 183 and 179 s. Run side by side, the first line's samples took 150 and 155 s and the last line's 188 and 177 s. The iterations stay within 2%, so the extractions cost about 19% more a sample by their devices alone, outbuf's fingers most (334 devices against the schematic's 65 lines, 310 once its output device took half the fingers).
The budgets of 30 minutes on 8 cores, 180 CPU-minutes and 40 CPU-seconds an INL sample stay missed, and a 2-core machine would need about 300 minutes, over CI's 120.
The pending list carries the misses, and `doc/notes/inl-bench-dc-convergence.md` the attempts made on the INL bench and on CI's time.

## Planted faults

`signoff run` plants each fault in a copy of the project and requires the check named to fail there. A fault on a drawn block patches its layout script as well as its schematic and redraws the layout (`make layout`), since the models configuration simulates the block's extraction.

| Patch | Slip | Check that catches it |
|---|---|---|
| `tests/faults/outbuf_miller_cap_decimal.patch` | the Miller capacitor typed as 5.5 um square instead of 55 um, in the schematic and the layout script | row pm_outbuf |
| `tests/faults/outbuf_nulling_resistor_short.patch` | the Miller nulling resistor typed at a tenth of its length, in the schematic and the layout script (59.6 degrees left at fs_hot) | row pm_outbuf_margin |
| `tests/faults/outbuf_trim_unit_half_length.patch` | the trim unit sources typed at half their length, in the schematic and the layout script (trim step 1.85 mV at tt), which moves the model's trim step | row trim_step |
| `tests/faults/outbuf_pair_finger_swapped.patch` | two fingers of outbuf's pair typed in the wrong order in the layout script, which moves the pair off its common centroid | `tests/test_matching.py`, from `signoff/outbuf.toml` |
| `tests/faults/cal_ctrl_search_sense.patch` | the trim search keeps a bit on the wrong level of DIG | row logic_bench |
| `tests/faults/cal_ctrl_wake_search.patch` | PD clears the trim search's registers with the sequencer, so every wake runs a new search | row logic_bench |
| `tests/faults/dac_core_tap_strap_neighbour.patch` | the strap of each string row's first tap lands on the row's second unit | lvs of `signoff/dac_core.toml` |
| `tests/faults/dac_core_lvtn_gate_enclosure.patch` | the LVTN over the p strip of each tree column typed 0.005 um beyond its gates' outer edges, where the kit's rule lvtn.4b asks 0.18 um, in the layout script | `tests/test_kit_rules.py`, from `signoff/dac_core.toml` |

## Use

The project needs `signoff`, the sign-off command installed on this machine, besides ngspice, Icarus Verilog, Yosys, Magic, netgen, KLayout, OpenROAD with the stock OpenROAD flow in `$FLOW_HOME`, and the SKY130 kit in `$PDK_ROOT`. gdstk, numpy and matplotlib come from `requirements.txt`.
Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

Run the whole circuit once at the typical corner, without mismatch samples (supply ramp, calibration, code sequence, power-down, wake and more codes):

    make main

Run the tests, which is what `.ci/run` calls after installing what it needs:

    make ci

`make ci` draws the six blocks, rebuilds the generated views and checks that they equal the committed ones, runs the Python tests, runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending`.

signoff's KLayout DRC reads the kit's `sky130A_mr.drc`, which has no rule lvtn.4b (LVTN enclosing each gate by 0.18 um). `tests/test_kit_rules.py` runs that rule from the kit's `sky130A.lydrc`, in a copy made at run time with its front-end rules on, its back-end and grid rules off and one thread, on each drawn block, and fails on any of its markers; it reads no other rule of that deck. It takes about 30 s on six cores and 50 CPU-seconds (local run, all six blocks clean).

Run each block's shortest bench at the nine crossings of the operating ranges, outside CI (`doc/notes/crossings.md` holds the last figures):

    make crossings

Make the model's INL and calibrated-offset distributions over 1,000 model runs at each corner, from 20 block runs a corner, outside CI (about 30 CPU-minutes; it writes `doc/model_records.md`):

    make model-records

Redraw the datasheet's plots from the last `signoff run` (`build/signoff/anistringdac`), and a plot of each drawn block with KLayout's Python module (`$PYTHON_EXE` by default):

    make plots

## Layout of the repository

| Folder | Contents |
|---|---|
| `ip/` | one hand-written SPICE subcircuit per block, the top level `anistringdac.sp`, and `dac_core.py`, which writes `dac_core.sp` |
| `layout/` | one gdstk script a drawn block (`dac_core.py` draws the core into `build/gds/dac_core.gds`), the layer table and drawing helpers that they share (`draw.py`), and `plot.py`, which renders the layout plots |
| `rtl/` | `cal_ctrl.sv`, the start-up and power-down sequencer and trim search |
| `flow/` | `flow.py`, which takes cal_ctrl through the stock OpenROAD flow and reads its reports, with the flow's design configuration, the SDC and a layout plot script |
| `benches/` | a folder of each block's own benches (`vref_5t/`, `bias_gen/`, `refbuf/`, `dac_core/`, `outbuf/`, `digitizer/`), `system/` with the whole-circuit decks, their includes and the command benches of the system (`system.py`) and of the model (`model.py`) with the configurations for the crossings and the model's records, and `logic/` with the logic testbenches and their runner (`logic.py`) |
| `anistringdac/` | device tables (`tables.py` writes `tables/*.csv` from ngspice sweeps), the measurements (`measure.py`), the Python model (`model.py`) and the command benches' common steps (`bench.py`) |
| `signoff/` | the configurations (`anistringdac.toml` of kind models, and one of kind analog for each drawn block: `vref_5t.toml`, `bias_gen.toml`, `refbuf.toml`, `dac_core.toml`, `outbuf.toml`, `digitizer.toml`), the copies of the locked limits, and the pending list |
| `tests/` | Python tests (the measurements, the model, the matching of the drawn blocks by named partner sets, and the kit's rule lvtn.4b on every drawn block), with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | the datasheet (`datasheet.md`) with its plots (`plots/`, drawn by `plots.py`), the model's records, the design review (`design_review.rst`), the notes on design failures, on each block's layout and on the crossing runs (`notes/`) |
