# outbuf: drawn layout

`layout/outbuf.py` draws the output buffer with gdstk into `build/gds/outbuf.gds` (`make layout`). The block is 261.8 um wide and 125.1 um high, 32736 um² as lvs reports it (`outbuf.area_um2`). The Miller capacitor and its nulling resistor are on the left, a column of met3 trunks is beside them, and eleven rows of devices fill the right.

## Floorplan

| Rows, bottom up | Devices |
|---|---|
| 1 | second stage xm6 in one strip of 48 fingers, the first-stage load xm3 and xm4 |
| 2 | trim, calibration, clamp and power-down switches |
| 3 | n side of the input switches and the control inverters, xpd_n |
| 4 | p side of the input switches and the control inverters, xpd_p, xpi, the upper clamp, xtl, the bias xmb and the tail xm5 |
| 5 to 8 | trim array |
| 9 and 10 | input pair |
| 11 | output source xm7 in one strip of 96 fingers |

- Each row's source and drain columns drop on met1 to met2 tracks under the row, and its gate buses rise to met2 tracks over it. Nets that stay in one channel share its tracks. A net that leaves its channel runs on to its met3 trunk left of the rows, and every port is labelled on its trunk.
- Every row has a tie strip along its whole length above the gate buses, on li so that the gate stubs cross it (see the note "outbuf devices too far from a tap").
- The p rows share one n-well on VDD, stepped to each row's length. The n rows sit on the substrate, tied to VSS.
- The capacitor's bottom plate joins the OUT trunk, the leftmost, on met3. Its top plate reaches the ccb trunk and the resistor's ccb end on met4.
- The nulling resistor is six units of W 1, L 25 in series, joined at alternate heads, so that both of its ends are bottom heads. Its rz end reaches its trunk on met4 over the units.

## Matching
The tables `PAIR`, `LOAD` and `TRIM` at the top of the script place the fingers and units, and `matched()` returns, for the pair, the load and the trim array, each device's drawn fingers or units and the dummies as (x, y, side of the drain), with the trim array's unit pitch. A changed table moves the drawn finger with it.

- Pair: two rows of 16 fingers of W 4, L 8, each finger on its own diffusion with its source on the left, so that every finger has the same orientation. The bottom row reads ABBAABBAABBAABBA and the top row BAABBAABBAABBAAB (A is xm1, B is xm2), with a dummy tied to VDD at each end of each row. Both centroids fall at (82.29, 109.63) um.
- Load: one strip of 16 fingers of W 10, L 4 whose drain columns, each shared by two fingers, read ABBAABBA (A is xm3, B is xm4). Each device has four fingers with its drain on the left and four with it on the right, and both centroids fall at x = 105.68 um. A dummy finger tied to VSS sits at each end.
- Trim: 32 units of W 1, L 5.9 in four rows of eight, at a pitch of 6.90 um by 6.91 um, with a dummy tied to VDD at each end of each row. The digit is the bit of xtk, and c is the half-step unit xtc.

| Row, bottom up | Units |
|---|---|
| 5 | D 4 3 4 2 4 3 4 3 D |
| 6 | D 4 2 4 0 1 4 3 4 D |
| 7 | D 4 3 4 1 c 4 2 4 D |
| 8 | D 3 4 3 4 2 4 3 4 D |

The pattern is point-symmetric about the array's centre, so the centroids of xt4, xt3, xt2 and xt1 fall on it. xt0 and xtc sit half a pitch off it in x and in y, on opposite sides, 4.9 um from the centre.

## Ports

| Port | Layer | Place |
|---|---|---|
| VDD, VSS, TAP, MID, FB, IBN, TRIM4 to TRIM0, CAL, PD | met3 | trunk left of the rows, labelled at its lowest via |
| OUT | met3 | leftmost trunk, strapped to the capacitor's bottom plate |

## Extraction
`signoff extract signoff/outbuf.toml outbuf` takes a few seconds and writes `build/extracted/outbuf.spice`. It holds 2678 fF of wiring capacitance in all (pex, `outbuf.wiring_fF`), which replaces the 21 fF of estimated wire loads that the schematic carried:

| Net | Estimated | Extracted | Largest parts |
|---|---|---|---|
| x | 5 fF | 219 fF | 66 fF to VSS, 48 fF to OUT, 42 fF to tail |
| d | 5 fF | 209 fF | 64 fF to VSS, 40 fF to VDD, 40 fF to tail |
| inp | 3 fF | 128 fF | 47 fF to inn, 41 fF to VDD |
| inn | 3 fF | 144 fF | 56 fF to VDD, 47 fF to inp |
| tail | 3 fF | 151 fF | 42 fF to x, 40 fF to d |
| pdb | 2 fF | 36 fF | spread over its neighbours |

x, d and tail run the full length of both pair rows and up the trunk column, and the pair's gate tracks run side by side over the n-well. Of the rest, 837 fF lies between VDD and VSS, mostly the n-well's junction, and 257 fF between OUT and ccb, beside the 6.05 pF of the capacitor itself.

## Multi-finger devices as extracted
Magic writes each finger as its own device. netgen merges them for LVS, and every simulation of the extraction takes them as drawn, 334 devices against the schematic's 65.

| Device | Schematic | Extracted |
|---|---|---|
| xm1, xm2 | W 64, L 8, nf 16 | 16 devices of W 4, L 8 each |
| xm3, xm4 | W 80, L 4, nf 8 | 8 devices of W 10, L 4 each |
| xm5 | W 64, L 1, nf 32 | 32 devices of W 2, L 1 |
| xm6 | W 432, L 1, nf 48 | 48 devices of W 9, L 1 |
| xm7 | W 192, L 1, nf 96 | 96 devices of W 2, L 1 |
| xmb | W 16, L 1, nf 8 | 8 devices of W 2, L 1 |
| xt4, xt3, xt2, xt1 | W 16, 8, 4, 2, L 5.9, nf as W | 16, 8, 4 and 2 devices of W 1, L 5.9 |
| dummies | none | 4 of W 4, L 8 on VDD, 2 of W 10, L 4 on VSS, 8 of W 1, L 5.9 on VDD |

## Rows, schematic to extraction
The rows of `signoff/outbuf.toml` (outbuf_pm at least 55 degrees, outbuf_pm_margin at least 65) both read `outloop.pm_deg`. The schematic figures come from `signoff sim signoff/outbuf.toml outloop --schematic`, on the schematic without its estimated wire loads, and the extracted ones from the `signoff run signoff/outbuf.toml` that closed SIGNOFF PASS.

| Corner | Schematic | Extracted | Worst input |
|---|---|---|---|
| tt | 83.1 deg | 82.5 deg | 1.05 V |
| ss_cold | 85.0 deg | 84.1 deg | 1.05 V |
| ff_hot | 75.5 deg | 74.9 deg | 1.05 V |

The models configuration's benches were run at tt without mismatch (`signoff sim ... --corner tt --samples 0`), once on `signoff/anistringdac.toml` and once on the same with outbuf's layout, both at once on one working tree. offset and inl ran two mismatch samples each (`--samples 2`), with bias_gen drawn. The others ran later, with bias_gen and the digitizer drawn.

| Figure | Schematic | Extracted |
|---|---|---|
| loop_out.pm_deg | 82.8 deg | 82.1 deg |
| loop_out.ugf_hz | 220 kHz | 208 kHz |
| outbuf_dc.off_mv | -0.560 mV | -0.561 mV |
| outbuf_dc.iq_ua | 4.418 uA | 4.418 uA |
| outbuf_dc.pair_vsd_28_mv | 356.9 mV | 356.9 mV |
| outbuf_cal.trim_step_mv | 0.838 mV | 0.839 mV |
| outbuf_cal.t_decide_us | 11.0 us | 10.4 us |
| settle.t_settle_us | 6.73 us | 7.31 us |
| settle.t_settle_fall_us | 7.36 us | 7.55 us |
| offset.cal_mv, samples 1 and 2 | -0.096 and 0.248 mV | 0.537 and -0.055 mV |
| inl.inl_lsb, samples 1 and 2 | 0.105 and 0.050 LSB | 0.106 and 0.052 LSB |
| CPU of an INL sample, samples 1 and 2 | 145 and 134 s | 157 and 175 s |

No row moved by more than a tenth of its margin. The largest moves are pm_outbuf_margin at ff_hot, 0.5 degrees of its 10.5, and settle at tt, 0.58 us of its 13.3. Both come from the extracted capacitance on x and d, which lowers the crossover from 220 kHz to 208 kHz in loop_out. The mismatch samples cannot be compared one by one, because the extraction draws each finger on its own. The INL sample's CPU grew by about a fifth with the extra devices (user time under `/usr/bin/time` with other simulations running).

## Planted faults
The three outbuf faults patch `ip/outbuf.sp` and the sizes at the top of `layout/outbuf.py` (`XCC_SIDE`, `XRZ_LENGTH`, `TRIM_LENGTH`) together, so that the drawn block carries each slip. On a patched copy, with the layout redrawn and extracted, the extraction read as follows:

| Patch | Extraction | Check |
|---|---|---|
| Miller capacitor typed as 5.5 um square | one cap_mim_m3_1 of w=5.5 l=5.5 | loop_out.pm_deg -23 deg at tt, row pm_outbuf |
| nulling resistor at a tenth of its length | six res_high_po units of w=1 l=2.5 | loop_out.pm_deg 59.5 deg at fs_hot, row pm_outbuf_margin |
| trim units at half length | every trim unit and dummy at l=2.95, xtl still at 5.9 | outbuf_cal.trim_step_mv 1.85 mV at tt, row trim_step |
