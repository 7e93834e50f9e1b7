# anistringdac datasheet

anistringdac is an 8-bit voltage DAC with its own nanopower reference, built from SKY130 1.8 V devices. An all-PMOS five-transistor reference is buffered up to a span VTOP across a string of 256 res_high_po units. A binary transmission-gate tree selects tap k for code k, and a two-stage Miller follower drives OUT. At start-up the sequencer cal_ctrl trims the follower's offset by a 5-bit successive-approximation search and then asserts READY.

One LSB is VTOP / 256 and full scale (code 255) is 255 LSB. VTOP is not trimmed. It follows the reference over process, so the span is stated per corner (`system.vref_final_v` and `system.vtop_final_v`):

| Corner | VREF | VTOP | LSB |
|---|---|---|---|
| tt | 0.572 V | 0.900 V | 3.51 mV |
| ss_cold | 0.492 V | 0.774 V | 3.02 mV |
| ff_hot | 0.671 V | 1.055 V | 4.12 mV |
| fs_hot | 0.691 V | 1.086 V | 4.24 mV |

Every figure in this sheet comes from the clean-clone CI run of c4b90af on 2026-12-25 (`signoff run signoff/anistringdac.toml`, which ended SIGNOFF PASS), unless it says otherwise. In that run dac_core is its Magic extraction with resistor mismatch active, and the other blocks are schematic netlists with junction areas and estimated wire loads. "Extracted core" in the tables below means exactly that mix. The model's figures are marked as the model's.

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
| output load as tested | 10 pF |
| code and clock edges as tested | 5 ns, each through a kit buffer |

The sign-off corners are tt (1.8 V, 27 C), ss_cold (1.62 V, 0 C, high R and C), ff_hot (1.98 V, 70 C, low R and C) and fs_hot (fast NMOS, slow PMOS, 1.98 V, 70 C, low R and C). The block benches were also run outside CI at eight crossings of the ranges (`make crossings`), which the notes on the crossing runs record.

## Performance

The table gives every row of the specification with the worst figure over corners, supplies and mismatch samples and where it occurred. The offset bench feeds the mid tap from a two-resistor string of the core's total resistance, so its rows are on schematics alone.

| Row | Limit | Worst | Where | From | Status |
|---|---|---|---|---|---|
| `inl` endpoint INL, codes 8 to 247, 20 mismatch runs per corner | at most 0.5 LSB | 0.110 LSB | ff_hot sample 17 | extracted core | met |
| `function_tt` endpoint error at 8, 64, 128, 192, 247, whole circuit | at most 0.5 LSB | 0.028 LSB | tt | extracted core | met |
| `function` the same at every corner | at most 0.5 LSB | 0.034 LSB | ss_cold | extracted core | met |
| `startup` supply ramp to READY and OUT within 1 LSB | at most 2 ms | 1.165 ms | ss_cold | extracted core | met |
| `startup_ref` supply ramp to VREF within 1/256 | at most 2 ms | 0.458 ms | ss_cold | extracted core | met |
| `offset_cal` offset at mid code after calibration, 20 runs per corner | within 1.5 mV | 0.771 mV | ss_cold sample 13 | schematic | met |
| `offset_raw` offset before trim | none | -2.65 to 1.49 mV | 60 runs | schematic | printed |
| `tc_fullscale` full-scale box TC, 0 to 70 C, at 1.62, 1.8 and 1.98 V | at most 250 ppm/C | 226.6 ppm/C | fs_hot, 1.62 V | extracted core | met |
| `line_reg` full-scale line regulation, 1.62 to 1.98 V | at most 0.5 %/V | 0.916 %/V | fs_hot | extracted core | missed (stretch) |
| `settle` code step 16 to 240 into 10 pF, to 0.5 LSB | at most 20 us | 8.70 us | ss_cold | extracted core | met |
| `pm_refbuf` reference buffer phase margin, string load | at least 55 deg | 68.6 deg | ff_hot | extracted core | met |
| `pm_outbuf` output buffer phase margin, 10 pF, codes 8, 128, 247 | at least 55 deg | 76.6 deg | fs_hot | extracted core | met |
| `supply_current` after READY, tt | at most 20 uA | 8.51 uA | tt | extracted core | met |
| `noise` full scale, 1 Hz to 100 kHz, from .noise | at most 500 uVrms | 343 uVrms | ss_cold | extracted core | met (stretch) |
| `model_agree` model RMS INL less transistor RMS INL, mean of 20 runs at tt | within 0.15 LSB | 0.0037 LSB | tt | model against extracted core | met |
| `logic_bench` failures of the self-checking logic bench, 395 cases | 0 | 0 | | RTL | met |
| `logic_reset` unknown outputs after reset, 17 starts | 0 | 0 | | RTL | met |
| `flow_violations` routing, antenna, slew, capacitance and fanout violations | 0 | 0 | | OpenROAD flow | met |
| `slack_slow` worst setup or hold slack, ss 1.60 V 100 C, 5% derate | at least 0 ns | 0.144 ns | removal check at result[0] | OpenROAD flow | met |
| `slack_fast` the same at ff 1.95 V -40 C | at least 0 ns | 0.070 ns | removal check at result[0] | OpenROAD flow | met |

Line regulation is a stretch row and gates nothing. It is missed at ff_hot (0.696 %/V) and fs_hot (0.916 %/V) because the reference's own output moves with the supply at those corners. It is met at tt (0.331 %/V) and ss_cold (0.282 %/V). The kit has no Liberty at 1.62 V and 70 C or at 1.98 V and 0 C, so the flow times the logic at the nearest views it offers, ss at 1.60 V and 100 C and ff at 1.95 V and -40 C. The fast view stops 30 mV short of 1.98 V.

The project adds these rows, from the same run:

| Row | Limit | Worst | Where | From | Status |
|---|---|---|---|---|---|
| `inl_fs_hot` endpoint INL at fs_hot, 20 runs | at most 0.5 LSB | 0.108 LSB | fs_hot sample 17 | extracted core | met |
| `pair_headroom` output pair VSD at code 8, 20 runs per corner | at least 5 kT/q | 7.29 kT/q | fs_hot sample 14 | extracted core | met |
| `stair_code128` INL staircase against an operating point, code 128 | within 50 uV | 17.4 uV | ss_cold sample 14 | extracted core | met |
| `stair_code9` the same at code 9 | within 50 uV | 5.6 uV | ss_cold sample 14 | extracted core | met |
| `startup_mismatch` ramp to READY and OUT within 1 LSB, 3 runs at tt | at most 2 ms | 1.165 ms | tt sample 2 | extracted core | met |
| `startup_ref_mismatch` ramp to VREF within 1/256, 3 runs at tt | at most 2 ms | 0.372 ms | tt sample 1 | extracted core | met |
| `final_out_drift`, `final_vref_drift` change over the last 300 us of the hold | at most 100 uV | 0 uV | every corner | extracted core | met |
| `pm_outbuf_margin` output buffer phase margin with 10 degrees over the specification | at least 65 deg | 76.6 deg | fs_hot | extracted core | met |
| `model_ratio` transistor RMS INL over the model's expected RMS INL, mean of 20 runs at tt | 0.75 to 1.33 | 0.910 | tt | model against extracted core | met |
| `trim_step` output buffer trim step at mid scale | 0.6 to 1.0 mV | 0.835 to 0.868 mV | ff_hot highest | schematic | met |
| core_inl (`signoff/dac_core.toml`), the drawn core alone, VTOP 1.04 V | at most 0.5 LSB | 8.9e-4 LSB | ff_hot | extracted core | met |

The supply current after READY is 8.51 uA at tt, 6.98 uA at ss_cold, 12.4 uA at ff_hot and 14.4 uA at fs_hot (`system.iq_ua`). The reference itself draws 19.8 nA at tt, 0.13 nA at ss_cold, 1.64 uA at ff_hot and 3.82 uA at fs_hot (`system.iref_na`).

The offset bench also reads the comparator's decision level (`offset.decision_mv`). After READY it holds CAL and DIG_EN high with the final TRIM and ramps a probe current into the output buffer's first stage up and down; the same current, stepped with the loop closed, gives its weight in millivolts. The decision level is the closed-loop offset at which DIG changes. Over the 20 runs at each corner (schematic) it is -0.357 to -0.253 mV at tt (mean -0.311 mV), -0.344 to -0.225 mV at ss_cold (mean -0.294 mV) and -0.379 to -0.281 mV at ff_hot (mean -0.335 mV).
The half-step unit that CAL switches in puts it at minus half a trim step (-0.419, -0.418 and -0.434 mV from row trim_step), and the means sit 0.10 to 0.12 mV above that. Of this shift, the digitizer's trip, about 0.42 V above the mid tap at tt, over the buffer's mid-scale gain of 74 dB accounts for about 0.08 mV; the plan's budget allows 0.1 mV.
Every calibrated offset lies between 0.08 mV below its run's decision level and 1.055 mV above it (ss_cold sample 13, TRIM 15): the search's last decision resolves to within 0.1 mV, and the step from TRIM 15 to 16 spreads as the trim DNL note in the open items says.

![Endpoint INL against code over the 80 mismatch runs](plots/inl.png)

![Full scale against temperature at the three supplies and four corners](plots/full_scale_tc.png)

![Output buffer loop gain and phase at codes 8, 128 and 247](plots/loop_out.png)

## Model

`anistringdac/model.py` predicts the DAC from a few block figures at one corner: the unit sigma and the gradient of the string, fitted to the 255 tap voltages of the extracted core behind the real reference and buffer; the tree's own error at codes 8, 128 and 247; the output buffer's DC transfer from 5 mV to 1.15 V with its untrimmed offset and trim step; and the output noise spectrum at full scale. The model bench (`benches/model.py`) makes these runs and, in the same mismatch sample, the transistor INL of the whole DAC. The two cannot share one mismatch draw, because every netlist draws its own, so they are compared as statistics over the 20 runs at tt:

| Figure, 20 runs at tt | Least | Mean | Greatest |
|---|---|---|---|
| unit sigma fitted to the taps | 0.355 % | 0.388 % | 0.413 % |
| model's expected RMS INL (mean over 400 model strings) | 0.027 LSB | 0.038 LSB | 0.052 LSB |
| transistor RMS INL of the same sample | 0.014 LSB | 0.035 LSB | 0.050 LSB |
| output noise, model's integral of the spectrum | 191.3 uVrms | 196.5 uVrms | 205.1 uVrms |
| output noise, the noise bench's own total | 191.2 uVrms | 196.4 uVrms | 205.1 uVrms |

`make model-records` runs the block part of the bench in 20 mismatch samples at each corner and draws 1,000 model DACs per corner from the pooled figures. These are the model's figures, not transistor runs (`doc/model_records.md`, made before the run named above on the same netlists):

| Corner | Unit sigma | Untrimmed offset | Trim step | RMS INL, mean | Worst INL, median | Worst INL, 99.9th percentile | Calibrated offset, sigma | Calibrated offset, largest |
|---|---|---|---|---|---|---|---|---|
| tt | 0.388 % | -0.72 +- 1.07 mV | 0.838 mV | 0.034 LSB | 0.064 LSB | 0.134 LSB | 0.242 mV | 0.418 mV |
| ss_cold | 0.388 % | -0.69 +- 1.08 mV | 0.825 mV | 0.039 LSB | 0.071 LSB | 0.141 LSB | 0.243 mV | 0.413 mV |
| ff_hot | 0.388 % | -0.82 +- 1.05 mV | 0.881 mV | 0.032 LSB | 0.060 LSB | 0.129 LSB | 0.251 mV | 0.441 mV |
| fs_hot | 0.388 % | -0.61 +- 1.06 mV | 0.872 mV | 0.034 LSB | 0.065 LSB | 0.132 LSB | 0.259 mV | 0.436 mV |

The model's calibrated offset counts the trim quantization alone, with every comparator decision taken as exact. The transistor runs of row offset_cal, which include the comparator, reach 0.771 mV.

## Start-up

The SoC ramps VDD and releases RST_N. cal_ctrl synchronises RST_N and DIG with two flip-flops each and then steps through these states on CLK:

| State | Cycles | KICK | CAL | DIG_EN | TRIM | READY |
|---|---|---|---|---|---|---|
| RESET | while RST_N is low, then 2 to synchronise | 1 | 0 | 0 | 10000 | 0 |
| WAIT (bias and reference up) | 8, the first 6 with KICK | 1, then 0 | 0 | 0 | 10000 | 0 |
| ARM (both inputs on the mid tap) | 2 | 0 | 1 | 1 | 10000 | 0 |
| SAR, bit 4 down to bit 0 | 4 each | 0 | 1 | 1 | trial code | 0 |
| CLOSE (loop closed, digitizer off) | 2 | 0 | 0 | 0 | final | 0 |
| DONE | until reset | 0 | 0 | 0 | final | 1 |

Counted in rising clock edges after RST_N rises, KICK falls at edge 8, CAL and DIG_EN rise at 10 and fall at 32, and READY rises at 34 (1.04 ms at 32.768 kHz). The logic bench checks these edges in every case. The search needs the bias but not a settled reference, because both inputs of the follower sit on the mid tap. The code pins may change at any time, and OUT follows them once READY is high. In the system bench, measured from the start of the supply ramp:

| Event | tt | ss_cold | ff_hot | fs_hot |
|---|---|---|---|---|
| VREF within 1/256 of its final value | 0.372 ms | 0.458 ms | 0.372 ms | 0.372 ms |
| OUT within 1 LSB of its final value | 1.112 ms | 1.114 ms | 1.110 ms | 1.110 ms |
| READY asserted | 1.165 ms | 1.165 ms | 1.165 ms | 1.165 ms |
| final TRIM (no mismatch) | 15 | 15 | 15 | 15 |

![Start-up of the whole circuit at tt](plots/startup.png)

## Area

The drawn core (string and tree) is 193.0 um by 358.8 um, 69,241 um2 as lvs reports it ([layout](dac_core_layout.png)). cal_ctrl after the stock OpenROAD flow is 160 cells in 1,733 um2 of design area (`flow.area_um2`), in a die of about 5,400 um2 ([layout](plots/cal_ctrl_layout.png), drawn by `flow/plot_layout.py`).

The other analog blocks are not drawn yet, so their area is an estimate. `python3 -m anistringdac.area` sums the device areas of each schematic netlist in `ip/` (W times L plus the drain and source areas for a MOSFET, W times L for a res_high_po body, the plate plus 0.2 um on each side for a MIM capacitor). The same sum over the core's netlist, 10,857 um2 against its drawn 69,241 um2, gives the factor of 6.4 applied to the MOSFETs and resistors of the other blocks. MIM capacitors are taken at 1.2 times their area, because they sit on their own metal layers. Its output:

| Block | Summed devices | MIM of that | Estimated area |
|---|---|---|---|
| vref_5t | 80 um2 | 0 um2 | 510 um2 |
| bias_gen | 1,290 um2 | 19 um2 | 8,129 um2 |
| refbuf | 1,488 um2 | 502 um2 | 6,890 um2 |
| outbuf | 6,412 um2 | 3,069 um2 | 25,002 um2 |
| digitizer | 69 um2 | 0 um2 | 437 um2 |
| dac_core | drawn | | 69,241 um2 |
| analog total | | | 110,209 um2 |

With the logic's design area the estimate is about 112,000 um2, or about 115,600 um2 with its whole die.

## Plots

`doc/plots.py` writes the PNGs in `doc/plots/` from the run folders of a signoff build, and each plot names its bench, corner, netlist and run. These were made from the run named above with `python3 doc/plots.py CI_BUILD --label "clean-clone CI run of c4b90af"`, where CI_BUILD is that run's `build/signoff/anistringdac`. After a local `signoff run`, `make plots` redraws them from `build/signoff/anistringdac`.
