# refbuf: drawn layout

`layout/refbuf.py` draws the reference buffer with gdstk into `build/gds/refbuf.gds` (`make layout`). The block is 71.2 um wide and 71.3 um high, 5,074 um² as lvs reports it (`refbuf.area_um2`). The divider and the nulling resistor fill the top as one row of resistor segments. The transistors sit in a band below it on the left, and the Miller capacitor below it on the right.

## Divider and nulling resistor
- A 173 um straight unit would have made the block about 185 um high beside a transistor band about 22 um high. Each unit is therefore four segments of W 0.35, L 42.53 in series, which is a change to `ip/refbuf.sp`. Four segments give 173.11 kohm at tt, where one L 173 body gives 173.09 kohm. Every unit is still the same four segments, so the tap ratio is 9/14 as before. The split adds three contact pairs to each unit. In the extraction's model each segment's 590 ohm of contacts has a sigma of 8.5%, so the four of a unit add 0.06% in quadrature to the 0.45% of its bodies.
- The 56 segments stand in one row at a 1.0 um pitch, from VSS at the left to FB at the right. A met1 wire 0.3 um wide runs down the gap from the top of each segment to the bottom of the next, so current flows the same way in every segment, and every unit has the same wires. The divider's nodes are those wires, and fbtap is the one after the ninth unit.
- There is a dummy segment at both ends of the divider. Each dummy is covered by met1, which shorts it, and is tied to VSS by a met2 line above the row. The left dummy also meets the divider's VSS end, and goes down to the VSS rail on met3.
- The nulling resistor xrz stands beside the divider in the same row, with the divider's right dummy between them and a dummy of its own at the far end. It is seven W 1 segments of L 41.845 in series, wired the same way, which gives the 97.8 kohm of the single W 1, L 300 body that it replaces. o1 enters at the bottom of its first segment, and ccb leaves at the top of its last.
- The extraction keeps the divider's segments as `sky130_fd_pr__res_high_po_0p35`, which at tt gives the same value as the generic model of the schematic. It keeps the nulling resistor's as the generic `sky130_fd_pr__res_high_po` with w=1. The dummies are extracted with both ends on VSS.

## Transistors
- All the PMOS devices share one n-well on VDD, the pair's included. An n-tap strip under the VDD rail ties the well, and a p-tap strip under the VSS rail ties the substrate.
- The pair xm1 and xm2 (pfet_01v8_lvt, two fingers of W 8, L 1 each) are one strip in the order A B B A, with xm1 (A, gate fbtap) on the outer fingers and xm2 (B, gate VREF) on the inner ones. The columns are d1, tail, d2, tail, d1. Both devices have one finger of each orientation, so their centroids coincide.
- The NMOS mirrors (W 2, L 4) stand in one row as xm3 xm4 | xm5 xm6, two strips that each share a VSS column. Each output device has the same orientation as its diode, and the two mirrors alternate, so a linear gradient along the row shifts the ratios xm5/xm3 and xm6/xm4 equally.
- The W 2, L 2 PMOS devices stand in the PMOS row as single fingers, each on its own diffusion with its source on the left and its drain on the right, so every output of a mirror lies as its diode does: xmb, xmt1 and xmt2 left of the pair, with one gate bus tied to IBN, and xm7 and xm8 right of it, with one gate bus tied to pm. A first drawing put each family in one strip with shared VDD columns, which turned xmt1 and xm8 the other way from their diodes. One PSDM covers the units and the pair, so that no two pieces sit closer than their 0.38 um rule.
- xm9 is one strip of four fingers (W 6, L 0.5) with VDD on the outer and middle columns and VTOP on the two others. Its gates are joined by a bar tied to o1.
- The power-down inverter (xpd_n, xpd_p) stands at the left end of both rows, with the NMOS under the PMOS. xpi and xpo share a VDD column in one strip, with their gates on a bar tied to pdb.
- The NMOS row has its sources below, on the VSS rail, and its gates and drains above. The PMOS row has its sources above, on the VDD rail. Between the rows, a channel of met2 tracks, one for each net, carries d1, d2, pm, o1, pdb and PD. Above the PMOS row a second channel carries tail, fbtap, VREF, IBN and VTOP. Every device terminal reaches its track by a vertical met1 stub. The script checks that stubs of different nets keep met1 spacing wherever they overlap.
- fbtap rises on met3 from its track to the bottom head of the tenth unit's first segment. o1 rises on met3 beside the capacitor and runs on met2 under the row to the nulling resistor.

## Matching data
The pair's finger order (`PAIR`) and the W 2, L 2 units' places (`PMOS_UNITS`) are tables that the drawing uses. `matched()` draws the block into a scratch cell and returns the centres of the pair's fingers, the mirrors' devices and the divider's segments with the side of each drain or the head that takes the current in, which `tests/test_matching.py` checks.

## Miller capacitor
xcc is a cap_mim_m3_1 of 22 by 22 um. Its met3 bottom plate is VTOP, joined to VTOP's track on met3. Its top plate is ccb, joined by a met4 strap to the top of the nulling resistor's last segment.

## Ports

| Port | Layer | Place |
|---|---|---|
| VDD | met1 | rail over the n-tap strip, above the PMOS row |
| VSS | met1 | rail over the p-tap strip, along the foot of the block |
| VREF, IBN | met2 | left ends of their tracks above the PMOS row |
| PD | met2 | left end of its track between the rows |
| VTOP | met3 | stub from VTOP's track onto the capacitor's bottom plate |
| FB | met1 | top head of the divider's last segment |

## Extraction
`signoff extract signoff/refbuf.toml refbuf` writes `build/extracted/refbuf.spice`, and lvs matches 80 devices and 7 ports. The wiring capacitance is 437 fF in all (pex, `refbuf.wiring_fF`), against the 19 fF of estimated wire loads that the schematic carried until now and has dropped:

| Net | Extracted | Estimate dropped |
|---|---|---|
| fbtap | 13.0 fF | 3 fF |
| o1 | 12.7 fF | 3 fF |
| d1, d2 | 8.7, 7.4 fF | 2 fF each |
| tail | 6.3 fF | 3 fF |
| pm, pdb | 3.4, 3.1 fF | 2 fF each |
| ccb | 50.0 fF, 41.7 fF of it to VTOP | 2 fF |
| each other node of the divider and the nulling resistor | 6.1 to 7.1 fF, about 1.8 fF of it to VSS and the rest to the neighbouring nodes | none |

The 41.7 fF between ccb and VTOP matches a met4 to met3 plate capacitance over the capacitor's 484 um², which Magic appears to extract besides the MIM device. It lies across the Miller capacitor and adds about 4% to it.

## Loop of the drawn block
Row refbuf_pm of `signoff/refbuf.toml` (at least 55 degrees, locked) and the project's row refbuf_pm_margin (at least 65 degrees, DR20) read `refloop.pm_deg` from `benches/refbuf/refloop.sp`. The bench loads the drawn refbuf with the drawn core at codes 8, 128 and 247. VREF is a bench source behind 1 Mohm at both ends of the reference's range, 0.48 and 0.70 V. IBN is a 250 nA sink, and TAP carries one input device of the output buffer's pair as a follower. The loop is broken between VTOP and FB, and the bench combines a voltage and a current injection, as loop_ref does. The margin is least at code 247 and at VREF 0.48 V at every corner.

The run that closed SIGNOFF PASS (`signoff run signoff/refbuf.toml -j 3`, 1.5 minutes and 253 CPU-seconds with DRC, LVS and extraction, about 70 CPU-seconds a corner) read these worst figures, each at code 247 and VREF 0.48 V. The same bench with refbuf's schematic and its old wire estimates in place of its extraction (the drawn core kept) is beside them:

| Corner | Phase margin, drawn | Unity-gain frequency | Loop gain at 0.1 Hz | Phase margin, schematic |
|---|---|---|---|---|
| tt | 78.9 deg | 408 kHz | 64.4 dB | 82.3 deg |
| ss_cold | 80.9 deg | 370 kHz | 64.5 dB | 84.2 deg |
| ff_hot | 77.1 deg | 444 kHz | 64.1 dB | 80.4 deg |

The input device on TAP matters at code 247 only. Without it the bench read 2.3 degrees more there at tt, and loop_ref (the whole circuit) agreed with the bench within 0.6 degrees only once it was added. The VREF source's impedance moves the margin by less than 0.3 degrees between 1 ohm, 1 Mohm, and 100 Mohm with 0.2 pF.

The drawn block reads 3.3 to 3.4 degrees below its schematic. The cause is the capacitance from the divider's nodes to VSS, about 1.8 fF a node and 108 fF in all, which delays the feedback through the 2.4 Mohm divider. Most of it is likely the met1 wires, 46 um long, that return the current to the bottom of each next segment. ngspice ran the signoff run's deck at tt, VREF 0.48 V, on the extracted netlist with capacitors taken out (code 247):

| Extracted refbuf | Phase margin | Unity-gain frequency |
|---|---|---|
| as extracted | 78.87 deg | 408 kHz |
| without the divider nodes' capacitance to other nets | 82.63 deg | 413 kHz |
| without the capacitance between the divider's nodes | 78.87 deg | 408 kHz |
| without any wiring capacitance | 82.64 deg | 430 kHz |

Every other net's wiring, the 41.7 fF across the Miller capacitor included, moves the margin by less than 0.1 degrees.

## Models configuration, before and after
The models configuration was run twice side by side on one tree (d566a4d), once with refbuf's schematic as it stood before this drawing, estimated wire loads included, and once with refbuf's extraction, every other block the same (`signoff sim ... --samples 0`, tc at 1.8 V only):

| Bench figure | Schematic | Extraction |
|---|---|---|
| `loop_ref.pm_deg`, tt, ss_cold, ff_hot, fs_hot, sf_cold | 83.3, 84.4, 82.5, 83.1, 83.8 deg | 79.9, 81.8, 78.9, 79.7, 81.1 deg |
| `loop_ref.ugf_hz`, same corners | 424, 321, 547, 535, 329 kHz | 402, 305, 518, 506, 311 kHz |
| `refbuf_dc.vtop_v`, every corner | 0.7787 to 0.7788 V | the same |
| `refbuf_dc.iq_ua`, `idiv_ua` at tt | 1.2549, 0.32136 uA | 1.2550, 0.32132 uA |
| `tc.tc_ppm` at 1.8 V, worst | 161.59 ppm/C at fs_hot (sf_cold 110.87) | 161.59 ppm/C at fs_hot (sf_cold 110.76) |
| `linereg.lr_pct_per_v`, worst | 0.4427 %/V at ff_hot | 0.4427 %/V at ff_hot |
| `settle.t_settle_us`, worst | 9.318 us at ss_cold | 9.345 us at ss_cold |

loop_ref at the crossings of `benches/system/crossings.toml`, with refbuf's extraction, read 75.8 degrees at sf_hot (sf, 1.98 V, 70 C, low R and C, the case of DR20) and 79.8 to 84.7 degrees at the seven others.
