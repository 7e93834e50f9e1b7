# outbuf: drawn layout

`layout/outbuf.py` draws the output buffer with gdstk into `build/gds/outbuf.gds` (`make layout`). The block is 261.8 um wide and 133.1 um high, 34830 um² as lvs reports it (`outbuf.area_um2`). The Miller capacitor and its nulling resistor are on the left, a column of met3 trunks is beside them, and eleven rows of devices fill the right.

## Floorplan

| Rows, bottom up | Devices |
|---|---|
| 1 | second stage xm6 in two strips of 12 fingers with a tap between them, the first-stage load xm3 and xm4 |
| 2 | trim, calibration, clamp and power-down switches |
| 3 | n side of the input switches and the control inverters, xpd_n |
| 4 | p side of the input switches and the control inverters, xpd_p, xpi, the upper clamp, xtl, the bias xmb and the tail xm5 |
| 5 to 8 | trim array |
| 9 and 10 | input pair |
| 11 | output source xm7 in one strip of 96 fingers |

- Each row's source and drain columns drop on met1 to met2 tracks under the row, and its gate buses rise to met2 tracks over it. Nets that stay in one channel share its tracks. A net that leaves its channel runs on to its met3 trunk left of the rows, and every port is labelled on its trunk.
- Every row has a tie strip along its whole length above the gate buses, on li so that the gate stubs cross it (see the note "outbuf devices too far from a tap"). Row 1 has a second strip just over the load's gate buses, because its own runs over the taller second stage.
- The p rows share one n-well on VDD, stepped to each row's length. The n rows sit on the substrate, tied to VSS.
- The capacitor's bottom plate joins the OUT trunk, the leftmost, on met3. Its top plate reaches the ccb trunk and the resistor's ccb end on met4.
- The nulling resistor is six units of W 1, L 25 in series, joined at alternate heads, so that both of its ends are bottom heads. Its rz end reaches its trunk on met4 over the units.

## Matching
The tables `PAIR`, `LOAD` and `TRIM` at the top of the script place the fingers and units, and `matched()` returns, for the pair, the load and the trim array, each device's drawn fingers or units and the dummies as (x, y, side of the drain), with the trim array's unit pitch. A changed table moves the drawn finger with it.

- Pair: two rows of 16 fingers of W 4, L 8, each finger on its own diffusion with its source on the left, so that every finger has the same orientation. The bottom row reads ABBAABBAABBAABBA and the top row BAABBAABBAABBAAB (A is xm1, B is xm2), with a dummy tied to VDD at each end of each row. Both centroids fall at (82.29, 117.63) um.
- Load: one strip of 16 fingers of W 10, L 4 whose drain columns, each shared by two fingers, read ABBAABBA (A is xm3, B is xm4). Each device has four fingers with its drain on the left and four with it on the right, and both centroids fall at x = 77.51 um. A dummy finger tied to VSS sits at each end.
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
`signoff extract signoff/outbuf.toml outbuf` takes a few seconds and writes `build/extracted/outbuf.spice`. It holds 2656 fF of wiring capacitance in all (pex, `outbuf.wiring_fF`), which replaces the 21 fF of estimated wire loads that the schematic carried:

| Net | Estimated | Extracted | Largest parts |
|---|---|---|---|
| x | 5 fF | 204 fF | 57 fF to VSS, 45 fF to OUT, 42 fF to tail |
| d | 5 fF | 203 fF | 61 fF to VSS, 40 fF to VDD, 40 fF to tail |
| inp | 3 fF | 128 fF | 47 fF to inn, 41 fF to VDD |
| inn | 3 fF | 144 fF | 56 fF to VDD, 47 fF to inp |
| tail | 3 fF | 151 fF | 42 fF to x, 40 fF to d |
| pdb | 2 fF | 36 fF | spread over its neighbours |

x, d and tail run the full length of both pair rows and up the trunk column, and the pair's gate tracks run side by side over the n-well. Of the rest, 837 fF lies between VDD and VSS, mostly the n-well's junction, and 257 fF between OUT and ccb, beside the 6.05 pF of the capacitor itself.

## Multi-finger devices as extracted
Magic writes each finger as its own device. netgen merges them for LVS, and every simulation of the extraction takes them as drawn, 310 devices against the schematic's 65.

| Device | Schematic | Extracted |
|---|---|---|
| xm1, xm2 | W 64, L 8, nf 16 | 16 devices of W 4, L 8 each |
| xm3, xm4 | W 80, L 4, nf 8 | 8 devices of W 10, L 4 each |
| xm5 | W 64, L 1, nf 32 | 32 devices of W 2, L 1 |
| xm6 | W 432, L 1, nf 24 | 24 devices of W 18, L 1 |
| xm7 | W 192, L 1, nf 96 | 96 devices of W 2, L 1 |
| xmb | W 16, L 1, nf 8 | 8 devices of W 2, L 1 |
| xt4, xt3, xt2, xt1 | W 16, 8, 4, 2, L 5.9, nf as W | 16, 8, 4 and 2 devices of W 1, L 5.9 |
| dummies | none | 4 of W 4, L 8 on VDD, 2 of W 10, L 4 on VSS, 8 of W 1, L 5.9 on VDD |

## Finger counts
Every extracted finger is a device that each transient evaluates at every iteration, so the devices that are not matched partners were given the fewest fingers that keep their function. The pair, the load and the trim array keep theirs for their matching.

The second stage xm6 has 24 fingers of W 18. Its total width and gate area are those of the earlier 48 fingers of W 9, and at equal VGS a finger of W 18 carries about 1% more per um (nfet_01v8_lvt at L 1, tt), which moves x by well under a millivolt. It is drawn as two strips of 12 fingers with a tap between them, because one strip of W 18 fingers would leave its middle more than 15 um from a tap (LU.2). The taller row makes the block 8 um higher.

The mirror from IBN (xmb, xm5 and xm7) keeps its fingers of W 2. The trim units and the clamp bias xtl hang on IBN too, and the trim unit's L 5.9 was set by simulation against the W 2 finger of xmb (see the note "outbuf trim step too large"). The threshold of pfet_01v8 at L 1 grows with the finger width, so a wider finger in xmb raises VSG at IBN and every trim unit carries more. The diode's VSG at 250 nA and a unit's current come from a DC operating point at tt, and the trim steps from `signoff sim signoff/anistringdac.toml outbuf_cal --schematic --corner tt,ss_cold,ff_hot` with the three mirror devices redrawn at each finger width.

| Mirror finger | xmb, xm5, xm7 | VSG of xmb | Trim unit | trim_step_mv at tt, ss_cold, ff_hot |
|---|---|---|---|---|
| W 2 | 8, 32, 96 fingers | 864 mV | 3.7 nA | 0.838, 0.835, 0.868 |
| W 4 | 4, 16, 48 fingers | 882 mV | 5.0 nA | 1.152, 1.162, 1.208 |
| W 16 | 1, 4, 12 fingers | 900 mV | 6.8 nA | 1.568, 1.613, 1.620 |

Row trim_step allows 0.6 to 1.0 mV, so only the W 2 finger holds it with the present trim units. Fingers of W 16 would need trim units near L 10.4 to carry 3.7 nA again at tt.

## Rows, schematic to extraction
The rows of `signoff/outbuf.toml` (outbuf_pm at least 55 degrees, outbuf_pm_margin at least 65) both read `outloop.pm_deg`. The schematic figures come from `signoff sim signoff/outbuf.toml outloop --schematic`, on the schematic without its estimated wire loads, and the extracted ones from the `signoff run signoff/outbuf.toml` that closed SIGNOFF PASS.

| Corner | Schematic | Extracted | Worst input |
|---|---|---|---|
| tt | 83.1 deg | 82.6 deg | 1.05 V |
| ss_cold | 85.0 deg | 84.1 deg | 1.05 V |
| ff_hot | 75.5 deg | 75.0 deg | 1.05 V |

The models configuration's benches were run at tt without mismatch (`signoff sim ... --corner tt --samples 0`) on outbuf's extraction with xm6 in 48 fingers and in 24, both at once on one working tree, and then with `--schematic`. offset and inl ran two mismatch samples each (`--samples 2`). Every run took refbuf from its schematic, which changed between the extracted runs and the schematic run, and settle, offset and inl include it. The CPU of an INL sample is the user time of its run's deck, run again with `rusage` after the transient under `/usr/bin/time`, the two extractions at once and the schematic's two samples at once, on a machine shared with other simulations.

| Figure | Schematic | Extracted, 48 fingers in xm6 | Extracted, 24 fingers in xm6 |
|---|---|---|---|
| loop_out.pm_deg | 82.8 deg | 82.1 deg | 82.1 deg |
| loop_out.ugf_hz | 220 kHz | 208 kHz | 209 kHz |
| outbuf_dc.off_mv | -0.566 mV | -0.561 mV | -0.567 mV |
| outbuf_dc.iq_ua | 4.418 uA | 4.418 uA | 4.418 uA |
| outbuf_dc.pair_vsd_28_mv | 357.3 mV | 356.9 mV | 357.3 mV |
| outbuf_cal.trim_step_mv | 0.838 mV | 0.839 mV | 0.839 mV |
| outbuf_cal.t_decide_us | 11.1 us | 10.4 us | 10.3 us |
| settle.t_settle_us | 6.74 us | 7.31 us | 7.32 us |
| settle.t_settle_fall_us | 7.36 us | 7.55 us | 7.54 us |
| offset.cal_mv, samples 1 and 2 | -0.316 and 0.571 mV | 0.212 and -0.282 mV | 0.247 and 0.073 mV |
| inl.inl_lsb, samples 1 and 2 | 0.060 and 0.059 LSB | 0.069 and 0.085 LSB | 0.067 and 0.084 LSB |
| Devices in outbuf | 65 | 334 | 310 |
| CPU of an INL sample, samples 1 and 2 | 79 and 89 s | 158 and 178 s | 149 and 179 s |
| Newton iterations of an INL sample, samples 1 and 2 | 17,111 and 17,848 | 19,645 and 19,572 | 19,663 and 19,564 |

No row moved by more than a tenth of its margin from the schematic to the extraction. The largest moves are pm_outbuf_margin at ff_hot, 0.5 degrees of its 10.5, and settle at tt, 0.58 us of its 13.3. Both come from the extracted capacitance on x and d, which lowers the crossover from 220 kHz to 209 kHz in loop_out. Halving the fingers of xm6 moved t_decide_us by 0.13 us and every other figure without mismatch by less than 1%. The mismatch samples cannot be compared one by one, because each netlist draws its own mismatch. The INL sample took the same iterations with 24 fewer devices, and its CPU moved by less than the spread between the two samples.

## Planted faults
The three outbuf faults patch `ip/outbuf.sp` and the sizes at the top of `layout/outbuf.py` (`XCC_SIDE`, `XRZ_LENGTH`, `TRIM_LENGTH`) together, so that the drawn block carries each slip. On a patched copy, with the layout redrawn and extracted, the extraction read as follows:

| Patch | Extraction | Check |
|---|---|---|
| Miller capacitor typed as 5.5 um square | one cap_mim_m3_1 of w=5.5 l=5.5 | loop_out.pm_deg -23 deg at tt, row pm_outbuf |
| nulling resistor at a tenth of its length | six res_high_po units of w=1 l=2.5 | loop_out.pm_deg 59.6 deg at fs_hot, row pm_outbuf_margin |
| trim units at half length | every trim unit and dummy at l=2.95, xtl still at 5.9 | outbuf_cal.trim_step_mv 1.85 mV at tt, row trim_step |
