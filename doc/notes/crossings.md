# Block benches at the crossings of the operating ranges

The corners of the sign-off (tt, ss_cold, ff_hot and the project's fs_hot and sf_cold) leave out the crossings that the specification's ranges allow. `make crossings` runs nine of them, the ninth (sf_cold_hv) added once every block was drawn.
The first eight were run with each block's shortest bench, without mismatch, after the reference's resize and the power-down devices, when dac_core was its extraction and the other blocks were schematics; the tables below keep those figures.
The corners are defined in `benches/system/crossings.toml`, and sf_cold is also a corner of the project's configuration.

| Crossing | Process | Supply | Temperature | R and C |
|---|---|---|---|---|
| ss_cold_hv | ss | 1.98 V | 0 C | high |
| ff_hot_lv | ff | 1.62 V | 70 C | low |
| ss_cold_lowrc | ss | 1.62 V | 0 C | low |
| ff_hot_highrc | ff | 1.98 V | 70 C | high |
| fs_hot_lv | fs | 1.62 V | 70 C | low |
| fs_cold | fs | 1.62 V | 0 C | high |
| sf_hot | sf | 1.98 V | 70 C | low |
| sf_cold | sf | 1.62 V | 0 C | high |
| sf_cold_hv | sf | 1.98 V | 0 C | high |

## Reference, power-down and reference buffer
The run of `make crossings` (tc, linereg, vref_ramp, pd_wake, bias_dc, refbuf_dc, core_dc, outbuf_dc, digitizer_dc, loop_ref and loop_out, 104 runs with the tc supplies) took 92.6 CPU-minutes with the gm/ID tables rebuilt ahead of it, six runs at a time.

| Crossing | tc.tc_ppm at 1.62 / 1.8 / 1.98 V | linereg.lr_pct_per_v | vref_ramp.t_vref_ms | vref_ramp.vref_v | vref_ramp.iref_na | vref_ramp.iref_pd_pa | vref_ramp.t_vref_wake_ms | pd_wake.ipd_na | pd_wake.t_wake_ms | loop_ref.pm_deg |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_hv | 105.7 / 103.2 / 101.0 | 0.221 | 0.642 | 0.496 | 0.2242 | 3.02 | 0.359 | 2.28 | 0.341 | 84.5 |
| ff_hot_lv | 153.0 / 157.4 / 161.3 | 0.442 | 0.394 | 0.677 | 2749 | 2.27 | 0.244 | 38.5 | 0.244 | 83.5 |
| ss_cold_lowrc | 105.6 / 103.1 / 100.8 | 0.219 | 0.515 | 0.496 | 0.2185 | 1.69 | 0.354 | 1.82 | 0.284 | 82.9 |
| ff_hot_highrc | 152.9 / 157.3 / 161.2 | 0.443 | 0.394 | 0.678 | 2847 | 3.40 | 0.244 | 77.2 | 0.011 | 85.5 |
| fs_hot_lv | 163.5 / 161.5 / 159.8 | 0.441 | 0.394 | 0.699 | 6707 | 2.31 | 0.244 | 22.3 | 0.006 | 83.9 |
| fs_cold | 163.5 / 161.6 / 159.9 | 0.299 | 0.394 | 0.705 | 425.8 | 1.68 | 0.244 | 2.28 | 0.246 | 87.6 |
| sf_hot | 118.3 / 117.4 / 116.8 | 0.315 | 0.401 | 0.481 | 9.768 | 3.48 | 0.251 | 4.79 | 0.252 | 79.2 |
| sf_cold | 118.5 / 117.6 / 122.1 | 0.333 | 0.670 | 0.483 | 0.05475 | 1.68 | 0.612 | 1.83 | 0.530 | 84.2 |

- The full-scale TC stays at or under 163.5 ppm/C (fs, 1.62 V), under the project's 200 ppm/C, and the sf process reads 116.8 to 122.1 ppm/C.
- Line regulation stays at or under 0.443 %/V (ff, 70 C), under 0.5 %/V.
- The reference's current is least at sf_cold, 54.8 pA against 34.7 pA before the resize, and its start-up there is the slowest, 0.670 ms to VREF within VREF/256. At the fast processes 0.394 ms is the end of the kick, not the reference.
- VREF spans 0.481 to 0.705 V, inside the project's 0.45 to 0.72 V.
- With PD high the reference draws 1.7 to 3.5 pA, most of it ngspice's 1 pS across the header's drain junction, and the analog top (pd_wake, without the logic) 1.8 to 77 nA; the hot, fast crossings leak most. The row at tt is met (system bench).
- After PD falls with KICK held for eight clock periods, OUT at code 128 is within 1 LSB after 0.53 ms at sf_cold at worst. At ff_hot_highrc and fs_hot_lv it is back in 11 and 6 us, because the reference's own microamperes there leave the kick too weak to lift VREF by more than 1/128, which is what 1 LSB at mid scale allows.
- refbuf keeps at least 79.2 degrees of phase margin (sf_hot), with 63.8 dB of loop gain or more.

## Bias, core, digitizer and output buffer
The same run.

| Crossing | bias_dc.i_out_na | refbuf_dc.loop_db | core_dc.mid_kohm | core_dc.leak_lsb | digitizer_dc.vtrip_v | digitizer_dc.ioff_na | digitizer_dc.ipd_na | loop_out.pm_deg | loop_out.gain_db_8 | outbuf_dc.pair_vsd_28_mv | outbuf_dc.err_28_mv |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_hv | 224 | 65.4 | 126.2 | 1.5e-05 | 0.934 | 0.018 | 0.021 | 88.3 | 38.6 | 449.7 | -0.27 |
| ff_hot_lv | 283 | 63.8 | 98.7 | 9.9e-04 | 0.818 | 0.192 | 0.184 | 75.3 | 38.2 | 256.0 | -0.32 |
| ss_cold_lowrc | 280 | 64.7 | 94.7 | 6.9e-06 | 0.752 | 0.014 | 0.015 | 78.8 | 38.3 | 397.0 | -0.28 |
| ff_hot_highrc | 224 | 64.4 | 131.6 | 1.2e-03 | 0.998 | 0.204 | 0.195 | 84.6 | 39.5 | 307.0 | -0.32 |
| fs_hot_lv | 278 | 63.8 | 98.4 | 5.6e-04 | 0.882 | 0.604 | 0.605 | 74.5 | 32.5 | 156.5 | 0.08 |
| fs_cold | 219 | 64.6 | 126.7 | 9.2e-06 | 0.843 | 0.023 | 0.025 | 86.3 | 41.5 | 198.9 | 0.08 |
| sf_hot | 287 | 64.7 | 98.4 | 1.2e-03 | 0.913 | 0.042 | 0.033 | 77.2 | 35.0 | 504.1 | -0.61 |
| sf_cold | 214 | 64.6 | 126.7 | 9.0e-06 | 0.691 | 0.014 | 0.015 | 87.7 | 37.9 | 493.3 | -0.49 |

- The bias sinks stay within 214 to 287 nA, inside 250 nA +-30%.
- The tree's leakage error stays under 0.002 LSB. The digitizer trips within VDD/2 +-0.25 V and leaks 0.6 nA at most while off or powered down.
- The mid-tap impedance reaches 131.6 kohm with high R at ff, 70 C, above the plan's 115 kohm, as at ss_cold. The pending list carries it.
- The output buffer keeps at least 74.5 degrees (fs_hot_lv). Its loop gain at code 8 is 32.5 dB (42) at fs_hot_lv and 35.0 dB (56) at sf_hot, under the plan's 60, which the pending list carries.

## Reference start-up at sf, 0 C, 1.98 V
The crossing sf_cold_hv (sf, 1.98 V, 0 C, R and C high) was added to `make crossings` once the reference's settling there was found to grow with the supply (see the note on the kick's release). We ran vref_ramp, pd_wake and loop_ref there on 12fc86f, with all six blocks drawn and simulated from their extractions (`signoff sim benches/system/crossings.toml vref_ramp pd_wake loop_ref --corner sf_cold_hv --samples 0`):

| Figure | sf_cold_hv | sf_cold (1.62 V), same drawn blocks |
|---|---|---|
| vref_ramp.t_vref_ms | 0.699 | 0.694 |
| vref_ramp.vref_v | 0.4831 V | 0.4825 V |
| vref_ramp.iref_na | 0.0575 | 0.0551 |
| vref_ramp.t_vref_wake_ms | 0.626 | not run here |
| pd_wake.ipd_na | 2.73 | not run here |
| pd_wake.t_wake_ms | 0.530 | not run here |
| loop_ref.pm_deg | 80.8 deg | not run here |

Before the kick was moved into VREF the same crossing took 0.932 ms with the reference a schematic, and 0.784 ms once it was drawn with the kick moved, before its n2 plates. The sf_cold column comes from the run of `vref_ramp` recorded in the note on the reference's start-up and the supply. The other benches of `make crossings` were not run again at this crossing or at the others after the blocks were drawn, and the tables above keep their figures from before.

## Earlier runs
Before the resize, at the same crossings (schematic blocks, recorded with the third landing), the reference settled by 0.910 ms at sf_cold on 35 pA, gave 0.476 to 0.698 V, and refbuf kept 67.5 degrees at sf_hot nominal (63.0 degrees in one of three mismatch runs there). The settle bench then took 5.25 to 10.63 us at the twelve corners and crossings, and the inl bench at those twelve points, without mismatch, read at most 0.124 LSB, with a pair VSD at code 8 of at least 167 mV (fs_hot_lv, 5.6 UT) and a tail VSD at code 247 of at least 167 mV (fs_cold). Neither settle nor inl is part of `make crossings`, and neither was run at the crossings again.

## What failed here and what was mended
- Before the headroom mend, the output buffer's pair had 58.6 mV of VSD at code 8 at fs_hot_lv and 102 mV at fs_hot, and INL at fs_hot reached 0.514 LSB (see the note on the pair's headroom). fs_hot is now a corner of the project's configuration, with rows inl_fs_hot and pair_headroom.
- The phase margin of the output buffer was 57.7 to 59.4 degrees at the hot corners and crossings, and is now 74.5 degrees or more.
- The reference's TC reached 226.6 ppm/C at fs, 1.62 V and its line regulation 0.92 %/V at fs, 70 C before the resize (see the note on the reference's resize).
- refbuf's phase margin was 63.0 degrees in one mismatch run at sf_hot before its nulling resistor (see the note on refbuf's margin).
