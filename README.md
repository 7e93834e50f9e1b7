# anistringdac

anistringdac is a self-calibrating 8-bit voltage DAC with its own nanopower reference, for an ultra-low-power sensor SoC that sets comparator thresholds and bias levels with it.
An all-PMOS five-transistor reference is buffered up to a 0.9 V span across a 256-unit res_high_po string.
A binary transmission-gate tree picks one tap straight from the code pins, and a two-stage Miller follower drives the output.
At start-up a small SystemVerilog sequencer trims the follower's offset by a 5-bit successive-approximation search through an inverter-chain digitizer.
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
   |          CLK, RST_N  +----------+ -----------------------+-----+    | digitizer |
   +----------------------| cal_ctrl | <--------------- DIG --------------|           |
              READY <-----|          | ---------------- DIG_EN ---------->+-----------+
                          +----------+
```

## Results

Every figure below is from the schematic netlists, with junction areas and estimated wire loads; no block is drawn yet.
The rows come from the `signoff run signoff/anistringdac.toml` inside `.ci/run` on a clean clone on 2026-12-25, which ended SIGNOFF OPEN, at the corners tt (1.8 V, 27 C), ss_cold (1.62 V, 0 C, high R and C) and ff_hot (1.98 V, 70 C, low R and C).
The worst figure over corners, supplies and mismatch samples is given with where it occurred.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| endpoint INL, codes 8 to 247, 20 mismatch runs per corner | at most 0.5 LSB | 0.150 LSB | ff_hot sample 8 | met |
| whole circuit, endpoint error at 8, 64, 128, 192, 247, tt | at most 0.5 LSB | 0.063 LSB | tt | met |
| whole circuit, endpoint error, every corner | at most 0.5 LSB | 0.094 LSB | ff_hot | met |
| supply ramp to READY and OUT within 1 LSB | at most 2 ms | 1.165 ms | ss_cold | met |
| supply ramp to VREF within 1/256 | at most 2 ms | 0.458 ms | ss_cold | met |
| offset after calibration, 20 mismatch runs per corner | within 1.5 mV | 0.796 mV | ss_cold sample 13 | met |
| offset before trim (printed beside it) | none | -2.54 to 1.61 mV | | stretch |
| full-scale box TC, 0 to 70 C, at 1.62, 1.8 and 1.98 V | at most 250 ppm/C | 136.8 ppm/C | ff_hot, 1.98 V | met |
| full-scale line regulation, 1.62 to 1.98 V | at most 0.5 %/V | 0.694 %/V | ff_hot | missed, stretch |
| code step 16 to 240 into 10 pF, to 0.5 LSB | at most 20 us | 6.72 us | tt | met |
| reference buffer phase margin, string load | at least 55 deg | 70.2 deg | ff_hot | met |
| output buffer phase margin, 10 pF, codes 8, 128, 247 | at least 55 deg | 59.4 deg | ff_hot | met |
| supply current after ready, tt | at most 20 uA | 8.51 uA | tt | met |
| full-scale output noise, 1 Hz to 100 kHz, from .noise | at most 500 uVrms | 345 uVrms | ss_cold | met, stretch |
| model, logic bench, reset test, flow rows | | | | not built yet, in `signoff/pending` |

Other figures of the same run:

| Figure | tt | ss_cold | ff_hot | Bench figure |
|---|---|---|---|---|
| VREF | 0.572 V | 0.492 V | 0.671 V | `system.vref_final_v` |
| VTOP (full span) | 0.900 V | 0.774 V | 1.055 V | `system.vtop_final_v` |
| reference current | 19.8 nA | 0.13 nA | 1.64 uA | `system.iref_na` |
| supply current after ready | 8.51 uA | 6.99 uA | 12.3 uA | `system.iq_ua` |
| final TRIM, nominal netlist | 15 | 15 | 16 | `system.trim` |
| minimum supply, line regulation within 0.5 %/V | 1.28 V | 1.16 V | not reached | `linereg.vdd_min_v` |

The reference gives 0.572 V at tt rather than the 0.5 V first planned, and refbuf's divider (11 units, tapped 7 up) sets the span to 0.900 V from it.
The span follows VREF over process, from 0.774 V at ss_cold to 1.055 V at ff_hot.
The notes in `doc/notes/` give the block-level figures, each with the bench that made it.

That run of `.ci/run` took 23 minutes on 8 cores: 18 minutes in the spec rows, most of it in the 60 INL samples of about 3.5 CPU-minutes each, and 1 minute in the planted faults.

## Planted faults

`signoff run` plants each fault in a copy of the project and requires the row named to fail there.

| Patch | Slip | Row that catches it |
|---|---|---|
| `tests/faults/outbuf_nulling_resistor_short.patch` | the Miller nulling resistor typed at a tenth of its length | pm_outbuf |
| `tests/faults/cal_ctrl_search_sense.patch` | the trim search keeps a bit on the wrong level of DIG | offset_cal |

A circuit fault that moves a figure of the model and a layout fault come with the model and the drawn core.

## Use

The project needs `signoff`, the sign-off command installed on this machine, besides ngspice, Icarus Verilog, Yosys and the SKY130 kit in `$PDK_ROOT`.
Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

Run the whole circuit at the typical corner (supply ramp, calibration, code sequence):

    make main

Run the tests, which is what `.ci/run` calls after installing what it needs:

    make ci

`make ci` rebuilds the generated views and checks that they equal the committed ones, runs the Python tests, runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `ip/` | one hand-written SPICE subcircuit per block, the top level `anistringdac.sp`, and `dac_core.py`, which writes `dac_core.sp` |
| `rtl/` | `cal_ctrl.sv`, the start-up sequencer and trim search |
| `benches/` | ngspice decks, and the system bench's script |
| `anistringdac/` | device tables (`tables.py` writes `tables/*.csv` from ngspice sweeps) and the measurements (`measure.py`) |
| `signoff/` | the configuration, the copy of the locked limits, and the pending list |
| `tests/` | Python tests, with their inputs in `tests/cases/` |
| `doc/` | the design review (`design_review.rst`) and the notes on design failures (`notes/`) |
