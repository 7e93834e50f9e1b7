# anistringdac datasheet

anistringdac is an 8-bit voltage DAC with its own nanopower reference, built from SKY130 1.8 V devices. An all-PMOS five-transistor reference is buffered up to a span VTOP across a string of 256 res_high_po units. A binary transmission-gate tree selects tap k for code k, and a two-stage Miller follower drives OUT. At start-up the sequencer cal_ctrl trims the follower's offset by a 5-bit successive-approximation search and then asserts READY.

One LSB is VTOP / 256 and full scale (code 255) is 255 LSB. VTOP is not trimmed. It follows the reference over process, so the span is stated per corner (`system.vref_final_v` and `system.vtop_final_v`):

| Corner | VREF | VTOP | LSB |
|---|---|---|---|
| tt | 0.577 V | 0.899 V | 3.51 mV |
| ss_cold | 0.496 V | 0.772 V | 3.02 mV |
| ff_hot | 0.678 V | 1.056 V | 4.12 mV |
| fs_hot | 0.700 V | 1.090 V | 4.26 mV |
| sf_cold | 0.482 V | 0.751 V | 2.94 mV |

Every figure in this sheet comes from the clean-clone CI run of 23486ea on 2026-12-26 (`signoff run` on every configuration in `signoff/`, each of which ended SIGNOFF PASS), unless it says otherwise. In that run every analog block is its Magic extraction, with resistor mismatch active, and "extracted" in the tables below means exactly that. The model's figures are marked as the model's.

## Pins

The IP is the analog subcircuit `anistringdac` (`ip/anistringdac.sp`) together with cal_ctrl (`rtl/cal_ctrl.sv`). The SoC sees these pins:

| Pin | Direction | Domain | Function |
|---|---|---|---|
| VDD | supply | 1.62 to 1.98 V | supply of the analog blocks and of cal_ctrl |
| VSS | supply | ground | ground |
| CODE7 to CODE0 | input | VDD, CMOS | code (CODE7 is the MSB), drives the tree directly without a latch |
| OUT | output | analog, 0 to VTOP | DAC output, tested into 10 pF |
| CLK | input | VDD, CMOS | 32.768 kHz clock for cal_ctrl |
| RST_N | input | VDD, CMOS | active-low reset, starts a new calibration on release |
| READY | output | VDD, CMOS | asserted once the offset is trimmed and the loop is closed |
| PD | input | VDD, CMOS | power-down, active high and asynchronous; every analog block off, OUT pulled to VSS, READY low at once |

These nets run between cal_ctrl and the analog subcircuit and are not brought out:

| Net | Direction (seen by the analog part) | Function |
|---|---|---|
| TRIM4 to TRIM0 | input | output buffer offset trim, 10000 at reset, kept through PD |
| CAL | input | opens the follower's loop, both inputs on the mid tap |
| DIG_EN | input | powers the inverter-chain digitizer |
| KICK | input | start-up kick of the reference, high through reset and PD and for the first 6 cycles of WAIT |
| DIG | output | sign of the output buffer's offset while CAL is high |

## Operating conditions

| Parameter | Value |
|---|---|
| supply | 1.62 to 1.98 V |
| temperature | 0 to 70 C |
| clock | 32.768 kHz (30.5 us period) |
| supply ramp as tested | 0 to VDD in 100 us, RST_N released 50 us after the ramp |
| power-down as tested | PD high for 300 us after the code sequence, through a kit buffer |
| output load as tested | 10 pF |
| code and clock edges as tested | 5 ns, each through a kit buffer |

The sign-off corners are tt (1.8 V, 27 C), ss_cold (1.62 V, 0 C, high R and C), ff_hot (1.98 V, 70 C, low R and C) fs_hot (fast NMOS, slow PMOS, 1.98 V, 70 C, low R and C) and sf_cold (slow NMOS, fast PMOS, 1.62 V, 0 C, high R and C). The block benches were also run outside CI at eight crossings of the ranges before the blocks were drawn, and the reference's start-up, the wake and the reference buffer's loop at a ninth (sf, 1.98 V, 0 C) with every block drawn (`make crossings`), which the note on the crossing runs records.

## Performance

The table gives every row of the specification with the worst figure over corners, supplies and mismatch samples and where it occurred. The offset bench feeds the mid tap from a two-resistor string of the core's total resistance in place of the drawn core, and simulates the other blocks' extractions.

| Row | Limit | Worst | Where | From | Status |
|---|---|---|---|---|---|
| `inl` endpoint INL, codes 8 to 247, 20 mismatch runs per corner | at most 0.5 LSB | 0.123 LSB | ss_cold sample 16 | extracted | met |
| `function_tt` endpoint error at 8, 64, 128, 192, 247, whole circuit | at most 0.5 LSB | 0.028 LSB | tt | extracted | met |
| `function` the same at every corner | at most 0.5 LSB | 0.036 LSB | sf_cold | extracted | met |
| `startup` supply ramp to READY and OUT within 1 LSB | at most 2 ms | 1.165 ms | ss_cold | extracted | met |
| `startup_ref` supply ramp to VREF within 1/256 | at most 2 ms | 0.896 ms | sf_cold | extracted | met |
| `offset_cal` offset at mid code after calibration, 20 runs per corner | within 1.5 mV | 0.795 mV | ff_hot sample 20 | extracted, two-resistor string | met |
| `offset_raw` offset before trim | none | -1.76 to 1.14 mV | 60 runs | extracted, two-resistor string | printed |
| `tc_fullscale` full-scale box TC, 0 to 70 C, at 1.62, 1.8 and 1.98 V | at most 250 ppm/C | 163.5 ppm/C | fs_hot, 1.62 V | extracted | met |
| `line_reg` full-scale line regulation, 1.62 to 1.98 V | at most 0.5 %/V | 0.443 %/V | ff_hot | extracted | met (stretch) |
| `settle` code step 16 to 240 into 10 pF, to 0.5 LSB | at most 20 us | 9.35 us | ss_cold | extracted | met |
| `pm_refbuf` reference buffer phase margin, string load | at least 55 deg | 78.9 deg | ff_hot | extracted | met |
| `pm_outbuf` output buffer phase margin, 10 pF, codes 8, 128, 247 | at least 55 deg | 75.9 deg | fs_hot | extracted | met |
| `supply_current` after READY, tt | at most 20 uA | 8.40 uA | tt | extracted | met |
| `noise` full scale, 1 Hz to 100 kHz, from .noise | at most 500 uVrms | 239 uVrms | ss_cold | extracted | met (stretch) |
| `model_agree` model RMS INL less transistor RMS INL, mean of 20 runs at tt | within 0.15 LSB | 0.0013 LSB | tt | model against extracted | met |
| `logic_bench` failures of the self-checking logic bench, 395 cases with 5,135 wakes | 0 | 0 | | RTL | met |
| `logic_reset` unknown outputs after reset and power-down | 0 | 0 | | RTL | met |
| `flow_violations` routing, antenna, slew, capacitance and fanout violations | 0 | 0 | | OpenROAD flow | met |
| `slack_slow` worst setup or hold slack, ss 1.60 V 100 C, 5% derate | at least 0 ns | 0.228 ns | asynchronous group | OpenROAD flow | met |
| `slack_fast` the same at ff 1.95 V -40 C | at least 0 ns | 0.085 ns | asynchronous group | OpenROAD flow | met |

Line regulation is a stretch row, and the project's row line_reg_margin holds it as a gate at every corner. The kit has no Liberty at 1.62 V and 70 C or at 1.98 V and 0 C, so the flow times the logic at the nearest views it offers, ss at 1.60 V and 100 C and ff at 1.95 V and -40 C. The fast view stops 30 mV short of 1.98 V.

The project adds these rows, from the same run:

| Row | Limit | Worst | Where | From | Status |
|---|---|---|---|---|---|
| `inl_fs_hot` endpoint INL at fs_hot, 20 runs | at most 0.5 LSB | 0.098 LSB | fs_hot sample 16 | extracted | met |
| `pair_headroom` output pair VSD at code 8, 20 runs per corner | at least 5 kT/q | 7.18 kT/q | fs_hot sample 9 | extracted | met |
| `stair_code128` INL staircase against an operating point, code 128 | within 50 uV | 30.7 uV | ss_cold sample 9 | extracted | met |
| `stair_code9` the same at code 9 | within 50 uV | 11.2 uV | ss_cold sample 9 | extracted | met |
| `startup_mismatch` ramp to READY and OUT within 1 LSB, 3 runs at tt | at most 2 ms | 1.165 ms | tt sample 2 | extracted | met |
| `startup_ref_mismatch` ramp to VREF within 1/256, 3 runs at tt | at most 2 ms | 0.372 ms | tt sample 2 | extracted | met |
| `final_out_drift`, `final_vref_drift` change over the last 300 us of the hold | at most 100 uV | 7.6 uV | sf_cold | extracted | met |
| `pm_outbuf_margin` output buffer phase margin with 10 degrees over the specification | at least 65 deg | 75.9 deg | fs_hot | extracted | met |
| `model_ratio` transistor RMS INL over the model's expected RMS INL, mean of 20 runs at tt | 0.75 to 1.33 | 0.960 | tt | model against extracted | met |
| `trim_step` output buffer trim step at mid scale | 0.6 to 1.0 mV | 0.828 to 0.875 mV | ff_hot highest | extracted | met |
| `tc_margin` full-scale box TC at 1.62, 1.8 and 1.98 V | at most 200 ppm/C | 163.5 ppm/C | fs_hot, 1.62 V | extracted | met |
| `line_reg_margin` full-scale line regulation | at most 0.5 %/V | 0.443 %/V | ff_hot | extracted | met |
| `vref_startup` supply ramp to VREF within VREF/256, reference and bias alone | at most 1.0 ms | 0.694 ms | sf_cold | extracted | met |
| `vref_range` reference voltage | 0.45 to 0.72 V | 0.482 to 0.700 V | sf_cold, fs_hot | extracted | met |
| `reference_current` reference supply current, no cap | at least 0.0347 nA | 0.0551 nA | sf_cold | extracted | met |
| `pm_refbuf_margin` reference buffer phase margin with 10 degrees over the specification | at least 65 deg | 78.9 deg | ff_hot | extracted | met |
| `pd_current` supply current with PD high, tt | at most 50 nA | 2.48 nA | tt | extracted | met |
| `pd_current_corners` the same at every corner | at most 100 nA | 3.60 nA | fs_hot | extracted | met |
| `pd_out` OUT with PD high | at most 1 mV | 2.65 uV | fs_hot | extracted | met |
| `pd_ready_drop` PD rising to READY low, no clock edge | at most 2 us | 0.97 us | fs_hot | extracted | met |
| `wake` PD falling to READY high and OUT within 1 LSB | at most 2 ms | 1.029 ms | fs_hot | extracted | met |
| `wake_trim` change of TRIM over power-down and wake | 0 | 0 | every corner | extracted | met |
| `wake_codes` change of OUT at codes 8, 128, 247 over the wake | at most 0.5 LSB | 0.073 LSB | sf_cold | extracted | met |
| core_inl (`signoff/dac_core.toml`), the drawn core alone, VTOP 1.04 V | at most 0.5 LSB | 8.9e-4 LSB | ff_hot | extracted | met |
| vref_tc (`signoff/vref_5t.toml`), VREF's box TC, the drawn reference alone, at 1.62, 1.8 and 1.98 V | at most 250 ppm/C | 163.1 ppm/C | fs_hot, 1.62 V | extracted | met |
| vref_tc_margin, vref_line_reg, vref_level (`signoff/vref_5t.toml`) | at most 200 ppm/C, 0.5 %/V, 0.45 to 0.72 V | 163.1 ppm/C, 0.441 %/V, 0.482 to 0.700 V | fs_hot, ff_hot | extracted | met |
| sink_low, sink_high, sink_startup (`signoff/bias_gen.toml`), each sink within 250 nA +-30% | 175 to 325 nA | 206.3 to 291.7 nA | ss_cold, ff_hot | extracted | met |
| supply_current (`signoff/bias_gen.toml`), the block and its sinks | at most 1.5 uA | 1.436 uA | ff_hot | extracted | met |
| refbuf_pm, refbuf_pm_margin (`signoff/refbuf.toml`), phase margin with the drawn core as its load | at least 55 and 65 deg | 77.1 deg | ff_hot | extracted | met |
| outbuf_pm, outbuf_pm_margin (`signoff/outbuf.toml`), into 10 pF, inputs at 24 mV, 0.45 V and 1.05 V | at least 55 and 65 deg | 75.0 deg | ff_hot | extracted | met |
| trip_window (`signoff/digitizer.toml`), trip point less VDD/2 | within 0.25 V | -0.120 V | sf_cold | extracted | met |
| trip_polarity, off_current (`signoff/digitizer.toml`) | +1, at most 10 nA | +1, 0.62 nA | fs_hot | extracted | met |

The supply current after READY is 8.40 uA at tt, 6.87 uA at ss_cold, 13.2 uA at ff_hot, 17.3 uA at fs_hot and 6.88 uA at sf_cold (`system.iq_ua`). The reference itself draws 32.4 nA at tt, 0.219 nA at ss_cold, 2.85 uA at ff_hot, 6.96 uA at fs_hot and 55.1 pA at sf_cold, from its own supply source in its block bench (`vref_ramp.iref_na`, extracted).

The offset bench also reads the comparator's decision level (`offset.decision_mv`). After READY it holds CAL and DIG_EN high with the final TRIM and ramps a probe current into the output buffer's first stage up and down; the same current, stepped with the loop closed, gives its weight in millivolts. The decision level is the closed-loop offset at which DIG changes. Over the 20 runs at each corner it is -0.346 to -0.276 mV at tt (mean -0.311 mV), -0.342 to -0.262 mV at ss_cold (mean -0.302 mV) and -0.358 to -0.296 mV at ff_hot (mean -0.326 mV).
The half-step unit that CAL switches in puts it at minus half a trim step (-0.419, -0.414 and -0.437 mV from row trim_step), and the means sit 0.11 mV above that. Of this shift, the digitizer's trip, about 0.42 V above the mid tap at tt, over the buffer's mid-scale gain of 74 dB accounts for about 0.08 mV; the plan's budget allows 0.1 mV.
The calibrated offsets of the same runs lie within -0.43 to 0.80 mV (ff_hot), and the step from TRIM 15 to 16 spreads as the trim DNL note in the open items says.

![Endpoint INL against code over the 80 mismatch runs](plots/inl.png)

![Full scale against temperature at the three supplies and five corners](plots/full_scale_tc.png)

![Output buffer loop gain and phase at codes 8, 128 and 247](plots/loop_out.png)

## Model

`anistringdac/model.py` predicts the DAC from a few block figures at one corner: the unit sigma and the gradient of the string, fitted to the 255 tap voltages of the extracted core behind the real reference and buffer; the tree's own error at codes 8, 128 and 247; the output buffer's DC transfer from 5 mV to 1.15 V with its untrimmed offset and trim step; and the output noise spectrum at full scale. The model bench (`benches/system/model.py`) makes these runs and, in the same mismatch sample, the transistor INL of the whole DAC. The two cannot share one mismatch draw, because every netlist draws its own, so they are compared as statistics over the 20 runs at tt:

| Figure, 20 runs at tt | Least | Mean | Greatest |
|---|---|---|---|
| unit sigma fitted to the taps | 0.356 % | 0.385 % | 0.416 % |
| model's expected RMS INL (mean over 400 model strings) | 0.027 LSB | 0.037 LSB | 0.054 LSB |
| transistor RMS INL of the same sample | 0.019 LSB | 0.035 LSB | 0.062 LSB |
| output noise, model's integral of the spectrum | 174.4 uVrms | 180.2 uVrms | 184.3 uVrms |
| output noise, the noise bench's own total | 174.3 uVrms | 180.1 uVrms | 184.2 uVrms |

`make model-records` runs the block part of the bench in 20 mismatch samples at each corner and draws 1,000 model DACs per corner from the pooled figures. These are the model's figures, not transistor runs (`doc/model_records.md`). They were made on the netlists before the reference's resize, the power-down devices and the drawn blocks, and `make model-records` was not run again for this sheet:

| Corner | Unit sigma | Untrimmed offset | Trim step | RMS INL, mean | Worst INL, median | Worst INL, 99.9th percentile | Calibrated offset, sigma | Calibrated offset, largest |
|---|---|---|---|---|---|---|---|---|
| tt | 0.388 % | -0.72 +- 1.07 mV | 0.838 mV | 0.034 LSB | 0.064 LSB | 0.134 LSB | 0.242 mV | 0.418 mV |
| ss_cold | 0.388 % | -0.69 +- 1.08 mV | 0.825 mV | 0.039 LSB | 0.071 LSB | 0.141 LSB | 0.243 mV | 0.413 mV |
| ff_hot | 0.388 % | -0.82 +- 1.05 mV | 0.881 mV | 0.032 LSB | 0.060 LSB | 0.129 LSB | 0.251 mV | 0.441 mV |
| fs_hot | 0.388 % | -0.61 +- 1.06 mV | 0.872 mV | 0.034 LSB | 0.065 LSB | 0.132 LSB | 0.259 mV | 0.436 mV |

The model's calibrated offset counts the trim quantization alone, with every comparator decision taken as exact. The transistor runs of row offset_cal in the run named above, which include the comparator, reach 0.795 mV.

## Start-up

The SoC ramps VDD and releases RST_N. cal_ctrl synchronises RST_N and DIG with two flip-flops each and then steps through these states on CLK:

| State | Cycles | KICK | CAL | DIG_EN | TRIM | READY |
|---|---|---|---|---|---|---|
| RESET | while RST_N is low, then 2 to synchronise | 1 | 0 | 0 | 10000 | 0 |
| WAIT (bias and reference up) | 8, the first 6 with KICK | 1, then 0 | 0 | 0 | 10000 | 0 |
| ARM (both inputs on the mid tap) | 2 | 0 | 1 | 1 | 10000 | 0 |
| SAR, bit 4 down to bit 0 | 4 each | 0 | 1 | 1 | trial code | 0 |
| SETTLE (wake with a kept trim, in place of ARM and SAR) | 22 | 0 | 0 | 0 | kept | 0 |
| CLOSE (loop closed, digitizer off) | 2 | 0 | 0 | 0 | final | 0 |
| DONE | until reset | 0 | 0 | 0 | final | 1 |

Counted in rising clock edges after RST_N rises, KICK falls at edge 8, CAL and DIG_EN rise at 10 and fall at 32, and READY rises at 34 (1.04 ms at 32.768 kHz). The logic bench checks these edges in every case. The search needs the bias but not a settled reference, because both inputs of the follower sit on the mid tap. The code pins may change at any time, and OUT follows them once READY is high. In the system bench, measured from the start of the supply ramp:

| Event | tt | ss_cold | ff_hot | fs_hot | sf_cold |
|---|---|---|---|---|---|
| VREF within 1/256 of its final value | 0.372 ms | 0.440 ms | 0.372 ms | 0.372 ms | 0.896 ms |
| OUT within 1 LSB of its final value | 1.112 ms | 1.114 ms | 1.110 ms | 1.111 ms | 1.113 ms |
| READY asserted | 1.165 ms | 1.165 ms | 1.165 ms | 1.165 ms | 1.165 ms |
| final TRIM (no mismatch) | 15 | 15 | 15 | 15 | 15 |

![Start-up, power-down and wake of the whole circuit at tt](plots/startup.png)

## Power-down

PD high turns every analog block off. The reference's supply is cut by a header and VREF is clamped to VSS, bias_gen's mirror and sinks are held off with its start-up kept armed, refbuf's and outbuf's bias and output devices are held off, OUT is pulled to VSS by a switch, and the digitizer's enable is gated. cal_ctrl clears its sequencer at once, without a clock edge, so READY, CAL and DIG_EN fall and KICK rises, and the SoC may stop CLK while PD is high. TRIM and the record of a finished search are cleared only by RST_N.

When PD falls, cal_ctrl releases it through two flip-flops and starts at WAIT, so the reference restarts with its kick as at start-up. If a search has ended before, SETTLE replaces ARM and SAR with CAL and DIG_EN low and TRIM kept, and READY rises on the 34th rising clock edge after PD falls, as at start-up (1.01 to 1.04 ms at 32.768 kHz). If PD came before the first search ended, the wake runs the whole search.

In the system bench PD is high from 2.4 to 2.7 ms, after the first code sequence, with code 247 held, and codes 8 and 128 follow the wake. The supply current is the average over the last 100 us of PD, from the transient, for the DAC and its logic's output buffers.

| Figure | tt | ss_cold | ff_hot | fs_hot | sf_cold | Bench figure |
|---|---|---|---|---|---|---|
| supply current with PD high | 2.48 nA | 2.18 nA | 3.27 nA | 3.60 nA | 2.19 nA | `system.ipd_na` |
| OUT with PD high | 1.92 uV | 1.95 uV | 2.20 uV | 2.65 uV | 1.58 uV | `system.out_pd_uv` |
| PD rising to READY low | 0.92 us | 0.89 us | 0.96 us | 0.97 us | 0.90 us | `system.t_ready_drop_us` |
| PD falling to READY high and OUT within 1 LSB | 1.029 ms | 1.029 ms | 1.029 ms | 1.029 ms | 1.029 ms | `system.t_wake_ms` |
| TRIM before and after | 15, 15 | 15, 15 | 15, 15 | 15, 15 | 15, 15 | `system.trim_pre`, `system.trim` |
| largest change of OUT at codes 8, 128, 247 over the wake | 0 LSB | 3e-5 LSB | 0 LSB | 0 LSB | 0.073 LSB | `system.wake_shift_lsb` |

The limits of 50 nA at tt and 100 nA at every corner hold with wide margin. What remains is the leakage of devices that are off. The code inverters of the core and the TRIM and CAL inverters of outbuf are at L 0.5, so the code and the trim that the SoC and cal_ctrl hold through PD no longer set the current; at L 0.15 they gave 462 nA at ff_hot and 200 nA at fs_hot (the note on power-down leakage). READY falls within one tick of the co-simulated logic (1 us), and the netlist's path is one flip-flop's asynchronous set and one gate. The wake's time is set by the sequencer, because the reference is back within 0.69 ms of PD falling at sf_cold (`vref_ramp.t_vref_wake_ms`).

## Area

Every analog block is drawn by its own gdstk script in `layout/` and signed off on its own extraction by a configuration of kind analog in `signoff/`. The areas are those that lvs reports (`BLOCK.area_um2`, the bounding box of each block), and the notes on each block's layout in `doc/notes/` describe the floorplans and the matching.

| Block | Width | Height | Area | Extracted wiring | Layout |
|---|---|---|---|---|---|
| vref_5t | 43.2 um | 33.9 um | 1,467 um2 | 148 fF | [plot](plots/vref_5t_layout.png) |
| bias_gen | 56.4 um | 76.3 um | 4,305 um2 | 205 fF | [plot](plots/bias_gen_layout.png) |
| refbuf | 71.2 um | 71.3 um | 5,074 um2 | 437 fF | [plot](plots/refbuf_layout.png) |
| dac_core | 193.0 um | 358.8 um | 69,241 um2 | 6,726 fF | [plot](plots/dac_core_layout.png) |
| outbuf | 261.8 um | 133.1 um | 34,830 um2 | 2,656 fF | [plot](plots/outbuf_layout.png) |
| digitizer | 49.0 um | 15.7 um | 771 um2 | 79 fF | [plot](plots/digitizer_layout.png) |
| analog blocks in all | | | 115,688 um2 | | |

cal_ctrl after the stock OpenROAD flow is 166 cells in 1,914 um2 of design area (`flow.area_um2`), in a die of about 5,780 um2 ([layout](plots/cal_ctrl_layout.png), drawn by `flow/plot_layout.py`). The blocks are not yet placed and joined as one macro, so the sum above leaves out the straps between them.

## Plots

`doc/plots.py` writes the PNGs in `doc/plots/` from the run folders of a signoff build, and each plot names its bench, corner, netlist and run. These were made from the run named above with `python3 doc/plots.py CI_BUILD --label "clean-clone CI run of 23486ea"`, where CI_BUILD is that run's `build/signoff/anistringdac`. After a local `signoff run`, `make plots` redraws them from `build/signoff/anistringdac`.
