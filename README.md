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

RESULTS_TABLE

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
