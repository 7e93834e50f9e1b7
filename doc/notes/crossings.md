# Block benches at the crossings of the operating ranges

The corners of the sign-off (tt, ss_cold, ff_hot and the project's fs_hot) leave out the crossings that the specification's ranges allow.
We ran each block's shortest bench once at eight of them, without mismatch, on the schematic netlists (dac_core without its estimated wire loads) after the output buffer's headroom mend.
`make crossings` repeats the block runs, with the corners defined in `benches/crossings.toml`.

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

## Reference, bias, reference buffer, core and digitizer
The 48 runs took 25.9 CPU-minutes.

| Crossing | vref_ramp.t_vref_ms | vref_ramp.vref_v | vref_ramp.iref_na | bias_dc.i_out_na | refbuf_dc.loop_db | loop_ref.pm_deg | core_dc.mid_kohm | core_dc.leak_lsb | digitizer_dc.vtrip_v | digitizer_dc.ioff_na |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_hv | 0.498 | 0.493 | 0.151 | 224 | 65.4 | 70.9 | 126.2 | 1.5e-5 | 0.935 | 0.013 |
| ff_hot_lv | 0.394 | 0.669 | 1493 | 283 | 63.8 | 71.5 | 98.7 | 1.2e-3 | 0.818 | 0.188 |
| ss_cold_lowrc | 0.488 | 0.492 | 0.137 | 280 | 64.7 | 71.4 | 94.7 | 6.9e-6 | 0.753 | 0.011 |
| ff_hot_highrc | 0.394 | 0.671 | 1640 | 224 | 64.4 | 71.5 | 131.6 | 1.5e-3 | 0.998 | 0.200 |
| fs_hot_lv | 0.394 | 0.688 | 3403 | 278 | 63.7 | 72.2 | 98.4 | 7.9e-4 | 0.883 | 0.600 |
| fs_cold | 0.394 | 0.698 | 239 | 219 | 64.6 | 74.0 | 126.7 | 9.2e-6 | 0.843 | 0.020 |
| sf_hot | 0.397 | 0.476 | 6.39 | 287 | 64.7 | 67.5 | 98.4 | 1.4e-3 | 0.914 | 0.037 |
| sf_cold | 0.910 | 0.480 | 0.035 | 214 | 64.6 | 71.5 | 126.7 | 8.9e-6 | 0.691 | 0.011 |

Every block works at every crossing:

- The reference settles within VREF/256 by 0.91 ms at worst (sf_cold, 35 pA), inside the 1.1 ms that the sequencer allows.
- The bias sinks stay within 214 to 287 nA, inside 250 nA +-30%.
- The reference buffer keeps 63.7 dB of loop gain and 67.5 degrees of phase margin.
- The tree's leakage error stays under 0.002 LSB. The digitizer trips within VDD/2 +-0.25 V and leaks 0.6 nA at most while off.
- The mid-tap impedance reaches 131.6 kohm with high R at ff, 70 C, above the plan's 115 kohm, as at ss_cold. The pending list carries it.

## Output buffer
These 36 runs (loop_out, outbuf_dc and settle at the twelve corners and crossings) took 21.8 CPU-minutes.

| Corner | loop_out.pm_deg | loop_out.gain_db_8 | outbuf_dc.pair_vsd_28_mv | outbuf_dc.err_28_mv | settle.t_settle_us |
|---|---|---|---|---|---|
| tt | 83.1 | 39.4 | 356.9 | -0.28 | 6.71 |
| ss_cold | 86.3 | 38.4 | 397.0 | -0.28 | 8.70 |
| ff_hot | 77.2 | 39.3 | 307.0 | -0.32 | 6.46 |
| fs_hot | 76.4 | 37.0 | 206.0 | -0.06 | 6.80 |
| ss_cold_hv | 88.3 | 38.6 | 449.7 | -0.27 | 8.27 |
| ff_hot_lv | 75.3 | 38.2 | 256.0 | -0.32 | 6.98 |
| ss_cold_lowrc | 78.8 | 38.3 | 397.0 | -0.28 | 5.25 |
| ff_hot_highrc | 84.5 | 39.5 | 307.0 | -0.32 | 10.02 |
| fs_hot_lv | 74.5 | 32.4 | 156.5 | 0.08 | 7.31 |
| fs_cold | 86.3 | 41.5 | 198.9 | 0.08 | 10.63 |
| sf_hot | 77.1 | 35.0 | 504.1 | -0.61 | 5.32 |
| sf_cold | 87.7 | 37.9 | 493.3 | -0.49 | 8.64 |

The inl bench at the same twelve points, without mismatch, read at most 0.124 LSB, a pair VSD at code 8 of at least 167 mV (fs_hot_lv, 5.6 UT) and a tail VSD at code 247 of at least 167 mV (fs_cold).
The loop gain at code 8 is 41 at fs_hot_lv and 56 at sf_hot, under the plan's 60, which the pending list carries.

## What failed here and what was mended
- Before the mend, the output buffer's pair had 58.6 mV of VSD at code 8 at fs_hot_lv and 102 mV at fs_hot, and INL at fs_hot reached 0.514 LSB (see the note on the pair's headroom). fs_hot is now a corner of the project's configuration, with rows inl_fs_hot and pair_headroom.
- The phase margin of the output buffer was 57.7 to 59.4 degrees at the hot corners and crossings, and is now 74.5 degrees or more.
- No other block failed at a crossing.
