# outbuf pair headroom at code 8 in the fs corner

At code 8 the tail sits one pair VSG above a 28 to 34 mV input, and the drain of each pair device sits one NMOS VGS above ground (x at the output device, d at the load). At fs, 1.98 V, 70 C with low R and C, the pair had only 0.102 V of VSD there (inl.pair_vsd_v), against 5 UT (0.148 V at 70 C). The crossings were worse. outbuf_dc at 28 mV gave 58.6 mV at fs, 1.62 V, 70 C (fs_hot_lv) and 106 mV at fs, 1.62 V, 0 C (fs_cold, against 0.118 V). The loop gain at code 8 fell to 12 dB at fs_hot_lv (loop_out), the follower error at 28 mV reached 8.0 mV there (outbuf_dc), and INL at fs_hot reached 0.514 LSB. All figures in this note are from the schematic netlists.

## Cause

The kit's fs parameter set lowers the threshold of pfet_01v8_lvt by 155 mV in magnitude, more than ff does (90 mV), and raises that of nfet_01v8_lvt by 27 mV. The pair's VSG therefore falls while x and d rise, which is the opposite of what the corner name suggests. Two smaller effects add to it:

- The pair's VSG falls with temperature faster than x does. At fs and 1.62 V it drops 90 mV from 0 C to 70 C while x drops 40 mV, and the n-well on VDD gives less body effect at 1.62 V.
- At 28 mV the output device is in triode and needs 15 to 20 mV more VGS than at mid scale, so x sat about 20 mV above d at code 8.

The pair could not take the whole shift. Its VSG also sets the tail VSD at code 247, which was 0.208 V at fs_cold, where VTOP is 1.10 V at a 1.62 V supply. A longer or narrower pair raises VSG by nearly the same amount at both ends, so most of the headroom had to come from lowering x and d.

## Fix

| Device | Was | Now | Effect at code 8, tt |
|---|---|---|---|
| load xm3, xm4 | W 40 L 8 | W 80 L 4 | d 48 mV lower |
| output xm6 | W 108 L 4 | W 432 L 1 | x 67 mV lower |
| pair xm1, xm2 | W 64 L 4 | W 64 L 8 | VSG 40 mV higher |
| lower clamp replica xdl1, xdl2 | W 0.42 L 1 | W 3.3 L 1 | vml follows x |
| upper clamp sink xth | W 0.42 L 8 | W 0.42 L 2 | still 1/95 of a load |

The output device runs at 6.9 nA/um and the load at 6.3 nA/um, both near gm/ID 27 in the tt table, so x rests just under d. L 1 keeps the gate area of xm6 equal to the old device's 432 um², because that gate sets both the second pole and the time the comparator takes to move x in calibration. The cost is gm/gds near 70 in the second stage, and the loop gain at mid scale falls from 80 to 81 dB to 74 to 75 dB (loop_out, gain_db_128, over the twelve corners and crossings).

Two attempts were dropped on the way:

- xm6 at W 486 L 3 kept 78 dB at mid scale, but its 1458 um² gate slowed the calibration decision (outbuf_cal, t_decide_us) to 18.3 us at tt and 27.7 us at fs_hot, against 9.6 and 12.2 us before.
- With x 50 mV lower and the old replica, the lower clamp's gate sat 0.39 V above x. The clamp then conducted from OUT into x whenever OUT rose, and the CAL-mode output at the kept trim code stayed at 0.39 V (tt) and 0.43 V (fs_hot), under the digitizer's trip point. The wider replica diodes bring vbl down with x.

## Results

outbuf_dc drives TAP at 28 mV from a fixed source with a 250 nA stand-in for IBN. The inl bench runs the whole circuit, where code 8 sits at 24 to 34 mV, and its figures below are from the nominal netlist with the bench's 4 us staircase. The pair's VSD is in mV, the limit 5 UT is 118, 129 or 148 mV at 0, 27 or 70 C, and the tail must keep 150 mV at code 247.

| Corner | outbuf_dc pair VSD before | after | inl pair_vsd_v | inl tail_vsd_v | inl loop_gain_8 | inl_lsb |
|---|---|---|---|---|---|---|
| tt | 250.0 | 356.9 | 357 | 391 | 93 | 0.061 |
| ss_cold | 300.2 | 397.0 | 390 | 240 | 83 | 0.120 |
| ff_hot | 185.1 | 307.0 | 317 | 540 | 93 | 0.040 |
| fs_hot | 95.4 | 206.0 | 217 | 564 | 70 | 0.047 |
| ss, 1.98 V, 0 C | 352.4 | 449.7 | 443 | 532 | 85 | 0.103 |
| ff, 1.62 V, 70 C | 135.9 | 256.0 | 265 | 251 | 81 | 0.043 |
| ss, 1.62 V, 0 C, low R and C | 300.2 | 397.0 | 392 | 228 | 82 | 0.055 |
| ff, 1.98 V, 70 C, high R and C | 185.1 | 307.0 | 314 | 555 | 94 | 0.104 |
| fs, 1.62 V, 70 C | 58.6 | 156.5 | 167 | 275 | 41 | 0.069 |
| fs, 1.62 V, 0 C | 106.3 | 198.9 | 206 | 167 | 119 | 0.055 |
| sf, 1.98 V, 70 C | 380.6 | 504.1 | 496 | 605 | 56 | 0.089 |
| sf, 1.62 V, 0 C | 391.3 | 493.3 | 485 | 209 | 80 | 0.124 |

With mismatch, the inl bench at fs_hot gives 0.039 to 0.092 LSB in 20 runs (worst sample 20), against 0.514 LSB before, with the pair's VSD at code 8 between 0.214 and 0.219 V (7.2 to 7.4 UT) and a loop gain at code 8 of 60 to 76.

The loop gain at code 8 meets the plan's 60 at ten of the twelve corners. It is 56 at sf, 1.98 V, 70 C and 41 at fs, 1.62 V, 70 C, where the pair has the least VSD, so that figure stays open.

Calibration keeps its figures. outbuf_cal gives a trim step of 0.838 mV (tt), 0.835 mV (ss_cold) and 0.868 mV (ff_hot) and a decision time of 11.0, 8.5 and 14.8 us, against 9.6, 7.6 and 12.1 us before. The offset bench gives a calibrated offset of -0.40 to 0.77 mV in 20 runs at each of tt, ss_cold, ff_hot and fs_hot (worst ss_cold sample 13).
