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
The rows come from `.ci/run` on a clean clone of c4b90af on 2026-12-25, in which `signoff run signoff/anistringdac.toml` and `signoff run signoff/dac_core.toml` both ended SIGNOFF PASS.
The datasheet (`doc/datasheet.md`) gives the same rows with the model's records, the start-up timing, the area and the main curves.
The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, 0 C, high R and C), ff_hot (1.98 V, 70 C, low R and C) and the project's fs_hot (fast NMOS, slow PMOS, 1.98 V, 70 C, low R and C).
The worst figure over corners, supplies and mismatch samples is given with where it occurred.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| endpoint INL, codes 8 to 247, 20 mismatch runs per corner | at most 0.5 LSB | 0.110 LSB | ff_hot sample 17 | met |
| whole circuit, endpoint error at 8, 64, 128, 192, 247, tt | at most 0.5 LSB | 0.028 LSB | tt | met |
| whole circuit, endpoint error, every corner | at most 0.5 LSB | 0.034 LSB | ss_cold | met |
| supply ramp to READY and OUT within 1 LSB | at most 2 ms | 1.165 ms | ss_cold | met |
| supply ramp to VREF within 1/256 | at most 2 ms | 0.458 ms | ss_cold | met |
| offset after calibration, 20 mismatch runs per corner | within 1.5 mV | 0.771 mV | ss_cold sample 13 | met |
| offset before trim (printed beside it) | none | -2.65 to 1.49 mV | | stretch |
| full-scale box TC, 0 to 70 C, at 1.62, 1.8 and 1.98 V | at most 250 ppm/C | 226.6 ppm/C | fs_hot, 1.62 V | met |
| full-scale line regulation, 1.62 to 1.98 V | at most 0.5 %/V | 0.916 %/V | fs_hot | missed, stretch |
| code step 16 to 240 into 10 pF, to 0.5 LSB | at most 20 us | 8.70 us | ss_cold | met |
| reference buffer phase margin, string load | at least 55 deg | 68.6 deg | ff_hot | met |
| output buffer phase margin, 10 pF, codes 8, 128, 247 | at least 55 deg | 76.6 deg | fs_hot | met |
| supply current after ready, tt | at most 20 uA | 8.51 uA | tt | met |
| full-scale output noise, 1 Hz to 100 kHz, from .noise | at most 500 uVrms | 343 uVrms | ss_cold | met, stretch |
| model RMS INL less transistor RMS INL, mean of 20 runs at tt | within 0.15 LSB | 0.0037 LSB | tt | met |
| failures of the self-checking logic bench (395 cases) | 0 | 0 | RTL | met |
| unknown outputs after reset in Icarus (17 starts) | 0 | 0 | RTL | met |
| violations left by the stock OpenROAD flow | 0 | 0 | flow | met |
| worst setup or hold slack, slow corner, 5% derate | at least 0 ns | 0.144 ns | ss, 1.60 V, 100 C | met |
| worst setup or hold slack, fast corner, 5% derate | at least 0 ns | 0.070 ns | ff, 1.95 V, -40 C | met |

The project's own rows in the same run:

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| endpoint INL at fs_hot, 20 mismatch runs | at most 0.5 LSB | 0.108 LSB | fs_hot sample 17 | met |
| output buffer pair VSD at code 8, 20 runs per corner | at least 5 kT/q | 7.29 kT/q | fs_hot sample 14 | met |
| INL staircase against an operating point at code 128 | within 50 uV | 17.4 uV | ss_cold sample 14 | met |
| INL staircase against an operating point at code 9 | within 50 uV | 5.6 uV | ss_cold sample 14 | met |
| supply ramp to READY and OUT within 1 LSB, 3 mismatch runs at tt | at most 2 ms | 1.165 ms | tt sample 2 | met |
| supply ramp to VREF within 1/256, 3 mismatch runs at tt | at most 2 ms | 0.372 ms | tt sample 1 | met |
| change of OUT and of VREF over the last 300 us before the code sequence | at most 100 uV | 0 uV | every corner | met |
| output buffer phase margin with DR13's 10 degrees over 55 | at least 65 deg | 76.6 deg | fs_hot | met |
| transistor RMS INL over the model's expected RMS INL, mean of 20 runs at tt | 0.75 to 1.33 | 0.910 | tt | met |
| output buffer trim step at mid scale, no mismatch | 0.6 to 1.0 mV | 0.868 mV | ff_hot (0.835 mV at least) | met |
| core_inl of `signoff/dac_core.toml`, the drawn core alone, VTOP 1.04 V | at most 0.5 LSB | 8.9e-4 LSB | ff_hot | met |

Other figures of the same run:

| Figure | tt | ss_cold | ff_hot | fs_hot | Bench figure |
|---|---|---|---|---|---|
| VREF | 0.572 V | 0.492 V | 0.671 V | 0.691 V | `system.vref_final_v` |
| VTOP (full span) | 0.900 V | 0.774 V | 1.055 V | 1.086 V | `system.vtop_final_v` |
| reference current | 19.8 nA | 0.13 nA | 1.64 uA | 3.82 uA | `system.iref_na` |
| supply current after ready | 8.51 uA | 6.98 uA | 12.4 uA | 14.4 uA | `system.iq_ua` |
| final TRIM, nominal netlist | 15 | 15 | 15 | 15 | `system.trim` |
| minimum supply, line regulation within 0.5 %/V | 1.30 V | 1.26 V | not reached | not reached | `linereg.vdd_min_v` |
| loop gain at code 8, sample 1 | 90 | 81 | 90 | 68 | `inl.loop_gain_8` |
| comparator decision level as a closed-loop offset, 20 mismatch runs | -0.357 to -0.253 mV | -0.344 to -0.225 mV | -0.379 to -0.281 mV | not run | `offset.decision_mv` |

The drawn core is 193.0 um by 358.8 um, 69,241 um2 (`dac_core.area_um2` from lvs), with 6.7 pF of extracted wiring capacitance (`doc/notes/dac_core-layout.md`).
The reference gives 0.572 V at tt rather than the 0.5 V first planned, and refbuf's divider (11 units, tapped 7 up) sets the span to 0.900 V from it.
The span follows VREF over process, from 0.774 V at ss_cold to 1.086 V at fs_hot.
The notes in `doc/notes/` give the block-level figures, each with the bench that made it, and `doc/notes/crossings.md` the runs at the crossings of the operating ranges.

That run of `.ci/run` took 52.2 minutes on 8 cores and 362 CPU-minutes (time's user figure).
The 80 INL samples took 129 to 175 s each on the extracted core with all 8 cores busy (mean 159 s), and the 20 runs of the model bench 210 to 273 s each, of which 165 to 199 s is their own transistor INL run.
Together these are 292 of the 362 CPU-minutes. The 7 whole-circuit runs took 205 to 238 s each, the 60 offset runs 4 to 7 s each, and the planted faults 53 s.
Earlier clean-clone runs of 53456db, 55fd53a and 9f5e890 gave the same verdicts and the same figure in every row, in 50.5, 47.9 and 50.0 minutes and 363, 342 and 349 CPU-minutes; 9f5e890 added the decision-level probe to the offset bench, after the figures that it reads, and gave the same decision levels.
This is over the project's budgets of 30 minutes on 8 cores, 180 CPU-minutes and 40 CPU-seconds an INL sample, and a 2-core machine would need about 180 minutes, over CI's 120.
The pending list carries the miss, and `doc/notes/inl-bench-dc-convergence.md` the attempts made on the INL bench so far.

## Planted faults

`signoff run` plants each fault in a copy of the project and requires the check named to fail there.

| Patch | Slip | Check that catches it |
|---|---|---|
| `tests/faults/outbuf_miller_cap_decimal.patch` | the Miller capacitor typed as 5.5 um square instead of 55 um | row pm_outbuf |
| `tests/faults/outbuf_nulling_resistor_short.patch` | the Miller nulling resistor typed at a tenth of its length (59.5 degrees left at fs_hot) | row pm_outbuf_margin |
| `tests/faults/outbuf_trim_unit_half_length.patch` | the trim unit sources typed at half their length (trim step 1.76 to 1.98 mV), which moves the model's trim step | row trim_step |
| `tests/faults/cal_ctrl_search_sense.patch` | the trim search keeps a bit on the wrong level of DIG | row logic_bench |
| `tests/faults/dac_core_tap_strap_neighbour.patch` | the strap of each string row's first tap lands on the row's second unit | lvs of `signoff/dac_core.toml` |

## Use

The project needs `signoff`, the sign-off command installed on this machine, besides ngspice, Icarus Verilog, Yosys, Magic, netgen, KLayout, OpenROAD with the stock OpenROAD flow in `$FLOW_HOME`, and the SKY130 kit in `$PDK_ROOT`. gdstk, numpy and matplotlib come from `requirements.txt`.
Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

Run the whole circuit at the typical corner (supply ramp, calibration, code sequence):

    make main

Run the tests, which is what `.ci/run` calls after installing what it needs:

    make ci

`make ci` draws the core, rebuilds the generated views and checks that they equal the committed ones, runs the Python tests, runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending`.

Run each block's shortest bench at the eight crossings of the operating ranges, outside CI (`doc/notes/crossings.md` holds the last figures):

    make crossings

Make the model's INL and calibrated-offset distributions over 1,000 model runs at each corner, from 20 block runs a corner, outside CI (about 30 CPU-minutes; it writes `doc/model_records.md`):

    make model-records

Redraw the datasheet's plots from the last `signoff run` (`build/signoff/anistringdac`), and print the area estimate of the blocks not drawn:

    make plots
    python3 -m anistringdac.area

## Layout of the repository

| Folder | Contents |
|---|---|
| `ip/` | one hand-written SPICE subcircuit per block, the top level `anistringdac.sp`, and `dac_core.py`, which writes `dac_core.sp` |
| `layout/` | `dac_core.py`, the gdstk script that draws the core into `build/gds/dac_core.gds`, and `plot.py`, which renders `doc/dac_core_layout.png` from it |
| `rtl/` | `cal_ctrl.sv`, the start-up sequencer and trim search |
| `flow/` | `flow.py`, which takes cal_ctrl through the stock OpenROAD flow and reads its reports, with the flow's design configuration, the SDC and a layout plot script |
| `benches/` | ngspice decks, the command benches of the system (`system.py`) and of the model (`model.py`), the logic testbenches and their runner (`logic.py`), and the configurations for the crossings and the model's records |
| `anistringdac/` | device tables (`tables.py` writes `tables/*.csv` from ngspice sweeps), the measurements (`measure.py`), the Python model (`model.py`), the command benches' common steps (`bench.py`) and the area estimate (`area.py`) |
| `signoff/` | the configurations (`anistringdac.toml` of kind models, `dac_core.toml` of kind analog for the drawn core), the copies of the locked limits, and the pending list |
| `tests/` | Python tests, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | the datasheet (`datasheet.md`) with its plots (`plots/`, drawn by `plots.py`), the model's records, the design review (`design_review.rst`), the notes on design failures and on the crossing runs (`notes/`), and the layout plot |
