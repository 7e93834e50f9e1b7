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

dac_core (the string and its tree) is drawn by `layout/dac_core.py`, and every bench simulates its Magic extraction with resistor mismatch active.
The other blocks are schematic netlists with junction areas and estimated wire loads.
The rows come from `.ci/run` on a clean clone of 7e0720a on 2026-12-26, in which `signoff run signoff/anistringdac.toml` and `signoff run signoff/dac_core.toml` both ended SIGNOFF PASS.
The datasheet (`doc/datasheet.md`) gives the same rows with the start-up and power-down timing, the area and the main curves.
The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, 0 C, high R and C), ff_hot (1.98 V, 70 C, low R and C) and the project's fs_hot (fast NMOS, slow PMOS, 1.98 V, 70 C, low R and C) and sf_cold (slow NMOS, fast PMOS, 1.62 V, 0 C, high R and C).
The worst figure over corners, supplies and mismatch samples is given with where it occurred.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| endpoint INL, codes 8 to 247, 20 mismatch runs per corner | at most 0.5 LSB | 0.148 LSB | ss_cold sample 12 | met |
| whole circuit, endpoint error at 8, 64, 128, 192, 247, tt | at most 0.5 LSB | 0.028 LSB | tt | met |
| whole circuit, endpoint error, every corner | at most 0.5 LSB | 0.036 LSB | sf_cold | met |
| supply ramp to READY and OUT within 1 LSB | at most 2 ms | 1.165 ms | ss_cold | met |
| supply ramp to VREF within 1/256 | at most 2 ms | 0.814 ms | sf_cold | met |
| offset after calibration, 20 mismatch runs per corner | within 1.5 mV | 0.714 mV | ss_cold sample 7 | met |
| offset before trim (printed beside it) | none | -2.50 to 0.75 mV | | stretch |
| full-scale box TC, 0 to 70 C, at 1.62, 1.8 and 1.98 V | at most 250 ppm/C | 163.5 ppm/C | fs_hot, 1.62 V | met |
| full-scale line regulation, 1.62 to 1.98 V | at most 0.5 %/V | 0.442 %/V | ff_hot | met, stretch |
| code step 16 to 240 into 10 pF, to 0.5 LSB | at most 20 us | 8.73 us | ss_cold | met |
| reference buffer phase margin, string load | at least 55 deg | 82.9 deg | ff_hot | met |
| output buffer phase margin, 10 pF, codes 8, 128, 247 | at least 55 deg | 76.6 deg | fs_hot | met |
| supply current after ready, tt | at most 20 uA | 8.52 uA | tt | met |
| full-scale output noise, 1 Hz to 100 kHz, from .noise | at most 500 uVrms | 257 uVrms | ss_cold | met, stretch |
| model RMS INL less transistor RMS INL, mean of 20 runs at tt | within 0.15 LSB | 0.0008 LSB | tt | met |
| failures of the self-checking logic bench (395 cases, 5,135 wakes) | 0 | 0 | RTL | met |
| unknown outputs after reset in Icarus | 0 | 0 | RTL | met |
| violations left by the stock OpenROAD flow | 0 | 0 | flow | met |
| worst setup or hold slack, slow corner, 5% derate | at least 0 ns | 0.228 ns | ss, 1.60 V, 100 C | met |
| worst setup or hold slack, fast corner, 5% derate | at least 0 ns | 0.085 ns | ff, 1.95 V, -40 C | met |

The project's own rows in the same run:

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| endpoint INL at fs_hot, 20 mismatch runs | at most 0.5 LSB | 0.134 LSB | fs_hot sample 12 | met |
| output buffer pair VSD at code 8, 20 runs per corner | at least 5 kT/q | 7.23 kT/q | fs_hot sample 7 | met |
| INL staircase against an operating point at code 128 | within 50 uV | 14.3 uV | ss_cold sample 14 | met |
| INL staircase against an operating point at code 9 | within 50 uV | 6.1 uV | ss_cold sample 7 | met |
| supply ramp to READY and OUT within 1 LSB, 3 mismatch runs at tt | at most 2 ms | 1.165 ms | tt sample 2 | met |
| supply ramp to VREF within 1/256, 3 mismatch runs at tt | at most 2 ms | 0.373 ms | tt sample 2 | met |
| change of OUT and of VREF over the last 300 us before the code sequence | at most 100 uV | 5.2 uV | sf_cold | met |
| output buffer phase margin with DR13's 10 degrees over 55 | at least 65 deg | 76.6 deg | fs_hot | met |
| transistor RMS INL over the model's expected RMS INL, mean of 20 runs at tt | 0.75 to 1.33 | 0.949 | tt | met |
| output buffer trim step at mid scale, no mismatch | 0.6 to 1.0 mV | 0.868 mV | ff_hot (0.835 mV at least) | met |
| full-scale box TC with 20% margin (DR14), at 1.62, 1.8 and 1.98 V | at most 200 ppm/C | 163.5 ppm/C | fs_hot, 1.62 V | met |
| full-scale line regulation held as a gate (DR14) | at most 0.5 %/V | 0.442 %/V | ff_hot | met |
| supply ramp to VREF within VREF/256, reference and bias alone (DR15) | at most 1.0 ms | 0.670 ms | sf_cold | met |
| reference voltage | 0.45 to 0.72 V | 0.483 to 0.700 V | sf_cold, fs_hot | met |
| reference current, no cap, not below its 34.7 pA at sf_cold before the resize | at least 0.0347 nA | 0.0548 nA | sf_cold | met |
| reference buffer phase margin with 10 degrees over 55 (DR20) | at least 65 deg | 82.9 deg | ff_hot | met |
| supply current with PD high, tt | at most 50 nA | 5.98 nA | tt | met |
| supply current with PD high, every corner | printed | 1.84 to 462 nA | ff_hot highest | printed |
| OUT with PD high | at most 1 mV | 0.66 uV | fs_hot | met |
| PD rising to READY low, without a clock edge | at most 2 us | 0.96 us | ff_hot | met |
| PD falling to READY high and OUT within 1 LSB | at most 2 ms | 1.029 ms | fs_hot | met |
| change of TRIM over power-down and wake | 0 | 0 | every corner | met |
| change of OUT at codes 8, 128, 247 over the wake | at most 0.5 LSB | 0.023 LSB | sf_cold | met |
| core_inl of `signoff/dac_core.toml`, the drawn core alone, VTOP 1.04 V | at most 0.5 LSB | 8.9e-4 LSB | ff_hot | met |

Other figures of the same run:

| Figure | tt | ss_cold | ff_hot | fs_hot | sf_cold | Bench figure |
|---|---|---|---|---|---|---|
| VREF | 0.577 V | 0.496 V | 0.678 V | 0.700 V | 0.483 V | `system.vref_final_v` |
| VTOP (full span) | 0.899 V | 0.773 V | 1.056 V | 1.090 V | 0.753 V | `system.vtop_final_v` |
| reference current | 32.4 nA | 0.219 nA | 2.85 uA | 6.96 uA | 54.8 pA | `vref_ramp.iref_na` |
| reference current with PD high | 2.07 pA | 1.68 pA | 3.40 pA | 3.57 pA | 1.68 pA | `vref_ramp.iref_pd_pa` |
| supply current after ready | 8.52 uA | 6.98 uA | 13.6 uA | 17.6 uA | 7.02 uA | `system.iq_ua` |
| supply current with PD high | 5.98 nA | 1.84 nA | 462 nA | 200 nA | 1.86 nA | `system.ipd_na` |
| PD falling to READY high and OUT within 1 LSB | 1.029 ms | 1.029 ms | 1.029 ms | 1.029 ms | 1.029 ms | `system.t_wake_ms` |
| final TRIM, nominal netlist, before and after the wake | 15, 15 | 15, 15 | 15, 15 | 15, 15 | 15, 15 | `system.trim_pre`, `system.trim` |
| minimum supply, line regulation within 0.5 %/V | 1.22 V | 1.24 V | 1.40 V | 1.46 V | 1.34 V | `linereg.vdd_min_v` |
| loop gain at code 8, sample 1 | 98 | 88 | 97 | 74 | not run | `inl.loop_gain_8` |
| comparator decision level as a closed-loop offset, 20 mismatch runs | -0.330 to -0.264 mV | -0.319 to -0.239 mV | -0.353 to -0.292 mV | not run | not run | `offset.decision_mv` |

The drawn core is 193.0 um by 358.8 um, 69,241 um2 (`dac_core.area_um2` from lvs), with 6.7 pF of extracted wiring capacitance (`doc/notes/dac_core-layout.md`).
The resized reference gives 0.577 V at tt, and refbuf's divider (14 units, tapped 9 up) sets the span to 0.899 V from it.
The span follows VREF over process, from 0.753 V at sf_cold to 1.090 V at fs_hot.
The supply current with PD high is leakage of devices that are off. At the hot corners most of it depends on the code held on the core's pins (the datasheet's power-down section gives the split).
The notes in `doc/notes/` give the block-level figures, each with the bench that made it, and `doc/notes/crossings.md` the runs at the crossings of the operating ranges.

### CPU

That run of `.ci/run` took 51.2 minutes on 8 cores and 346 CPU-minutes (time's user figure).
The 80 INL samples took 112 to 153 s each on the extracted core with all 8 cores busy (mean 134 s), and the 20 runs of the model bench 143 to 194 s each. The 8 whole-circuit runs, now with power-down, the wake and more codes, took 263 to 357 s each, the 60 offset runs 7 to 10 s each, and the 5 planted faults 137 s (run times from the times of each run's deck and log files).
The first clean-clone run of 44bf54c, which differed only in the pd_out row's unit check, took 49.6 minutes and 337 CPU-minutes with the same figure in every other row.

The sf_cold corner and the power-down devices changed the cost as follows.

| Measure | Before (d4df238) | After | How |
|---|---|---|---|
| INL sample at tt | 132 CPU-s | 130 CPU-s | `signoff sim signoff/anistringdac.toml inl --corner tt --samples 2 -j 2` under `/usr/bin/time`, both commits at once on this machine with two other simulations running; user time over two samples |
| whole `.ci/run`, clean clone, empty HOME | 49.3 min, 327 CPU-min | 51.2 min, 346 CPU-min | `/usr/bin/time -v bash .ci/run`; before, as the design review records it |

The power-down devices sit off in the INL bench and add few nodes, so its sample costs the same within this measurement. The whole CI grew by about 19 CPU-minutes: the whole-circuit run is 1.7 times longer for the power-down, the wake and the codes after it, and sf_cold adds nine uncornered rows' runs.
This is still over the project's budgets of 30 minutes on 8 cores, 180 CPU-minutes and 40 CPU-seconds an INL sample, and a 2-core machine would need about 173 minutes, over CI's 120.
The pending list carries the miss, and `doc/notes/inl-bench-dc-convergence.md` the attempts made on the INL bench so far.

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

## Use

The project needs `signoff`, the sign-off command installed on this machine, besides ngspice, Icarus Verilog, Yosys, Magic, netgen, KLayout, OpenROAD with the stock OpenROAD flow in `$FLOW_HOME`, and the SKY130 kit in `$PDK_ROOT`. gdstk, numpy and matplotlib come from `requirements.txt`.
Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

Run the whole circuit once at the typical corner, without mismatch samples (supply ramp, calibration, code sequence, power-down, wake and more codes):

    make main

Run the tests, which is what `.ci/run` calls after installing what it needs:

    make ci

`make ci` draws the six blocks, rebuilds the generated views and checks that they equal the committed ones, runs the Python tests, runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending`.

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
| `tests/` | Python tests (the measurements, the model, and the matching of the drawn blocks by named partner sets), with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | the datasheet (`datasheet.md`) with its plots (`plots/`, drawn by `plots.py`), the model's records, the design review (`design_review.rst`), the notes on design failures, on each block's layout and on the crossing runs (`notes/`) |
