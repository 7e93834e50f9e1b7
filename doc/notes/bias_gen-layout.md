# bias_gen: drawn layout

`layout/bias_gen.py` draws the bias generator with gdstk into `build/gds/bias_gen.gds`. The block is 56.4 um wide and 76.3 um high, 4304.7 um² as lvs reports it (`bias_gen.area_um2`). The degeneration resistor and its tie strips fill the lower 58 um. Above them sit the NMOS row on its VSS rail, a channel of eight met3 tracks, and the PMOS row in its n-well under the VDD rail, with the MIM capacitor to its right.

## Degeneration resistor
- The resistor is 24 identical res_high_po units of W 1 um and L 50 um in one row at a pitch of 2.2 um, all vertical, with a dummy at each end.
- The schematic had four units of 300 um. We split them so that the block is about as tall as it is wide. The total length stays 1200 um, and the 20 extra contact heads add about 6 kohm, which lowers the sinks by 1.9% (table below).
- Current runs down every unit. The link from a unit's bottom head climbs the gap on its right to the next unit's top head, so every unit carries the same link.
- Each dummy is covered by met1 and joined to the p-tap strips at the foot and the top of the row, both on VSS. The last unit's bottom head joins the right dummy.
- The top head of xr1 (RS) goes straight up on met2 to the source of xn2, which sits above it.

## Transistors
- Every device is one finger with the schematic's W and L, so the junction areas of the netlist are those drawn.
- The NMOS row holds xn2 (lvt), the sink row xk1, xk2, xn1, xk3, then xs2, xs3 with xs4, xnb and xpd_n. The sink row shares one orientation (source left, drain right, gate bar above) at a pitch of 6.18 um, with xn1 third.
- The NMOS strips are aligned at the top, so all gate bars lie on one line. One met1 line joins the gates of xn2, the sink row and xs2 with the drain of xn1 (NB).
- xs3's source is its right column, which meets the drain of xs4 on met1.
- The PMOS row holds the mirror xp1 and xp2 side by side in one orientation, with their gates and the drain of xp2 joined on PG. Then follow xs1, whose gate bar is taken up to the VDD rail, xsx and xpg with their gates joined on PDB, and xpd_p.
- The PMOS devices share one n-well on VDD, tied by an n-tap under the VDD rail.
- The tracks are, from the bottom: IBN_REF, IBN_OUT, IBN_KICK, NB, PDB, PD, PG and SX. Each terminal reaches its track on a met2 stub.
- The MIM capacitor xcs (4 um by 4 um) has its bottom plate on the end of the SX track and its top plate on met4, taken up to the VDD rail.

## Matching data
The order of the degeneration row, the sink row and the mirror is held in `RESISTOR_ROW`, `SINK_ROW` and `MIRROR_ROW`, which the drawing places from. `matched()` returns for each name the centres of its drawn units with their orientation, the direction from the first terminal to the second. The degeneration units read "down" and the sink row and the mirror read "left".

## Ports

| Port | Layer | Place |
|---|---|---|
| VDD | met1 | rail along the top |
| VSS | met1 | rail between the resistor and the NMOS row |
| IBN_REF, IBN_OUT, IBN_KICK | met3 | their tracks at the left edge |
| PD | met3 | its track at the left edge |

## Extraction
`signoff extract signoff/bias_gen.toml bias_gen` writes `build/extracted/bias_gen.spice` in about a second. It holds 205.2 fF of wiring capacitance (`bias_gen.wiring_fF`) in place of the three estimated wire loads of the schematic, which are gone. The capacitance below is the total on each net, couplings included.

| Net | Estimated load | Extracted |
|---|---|---|
| NB | 5 fF | 19.6 fF |
| PG | 5 fF | 12.8 fF |
| PDB | 2 fF | 8.8 fF |
| SX | none | 10.1 fF, besides the 4 um by 4 um MIM |
| a link between units | none | 3.6 fF to VSS each |
| VDD to VSS | none | 23.8 fF |

## Rows from schematic to extraction
The rows of `signoff/bias_gen.toml` run the `bias` bench at every corner. Its operating point gives the three sink currents into receiver diodes and the supply current, and a 100 us supply ramp from 0 V reads the sinks 200 us after the ramp ends.
The first column is the schematic with four 300 um units and its wire loads (`bias_dc` of the models configuration, the schematic before the layout). The other two are the schematic with 24 units (`signoff sim signoff/bias_gen.toml bias --schematic`) and the extraction in the run of `signoff run signoff/bias_gen.toml` that ended SIGNOFF PASS. The extraction has capacitance only, so its operating point equals the schematic's.

| Row | Limit | Corner | 4 units | 24 units | Extracted |
|---|---|---|---|---|---|
| sink_low (`bias.i_min_na`) | at least 175 nA | tt | 249.05 | 244.39 | 244.39 |
| | | ss_cold | 210.21 | 206.26 | 206.26 |
| | | ff_hot | 296.83 | 291.26 | 291.26 |
| | | fs_hot | 292.36 | 286.87 | 286.87 |
| | | sf_cold | 213.23 | 209.23 | 209.23 |
| sink_high (`bias.i_max_na`) | at most 325 nA | tt | 249.45 | 244.78 | 244.78 |
| | | ss_cold | 210.56 | 206.61 | 206.61 |
| | | ff_hot | 297.28 | 291.71 | 291.71 |
| | | fs_hot | 292.77 | 287.28 | 287.28 |
| | | sf_cold | 213.63 | 209.63 | 209.63 |
| supply_current (`bias.i_total_ua`) | at most 1.5 uA | tt | 1.237 | 1.214 | 1.214 |
| | | ss_cold | 1.053 | 1.033 | 1.033 |
| | | ff_hot | 1.463 | 1.436 | 1.436 |
| | | fs_hot | 1.442 | 1.415 | 1.415 |
| | | sf_cold | 1.068 | 1.048 | 1.048 |
| sink_startup (`bias.i_ramp_min_na`) | at least 175 nA | every corner | | equal to sink_low | equal to sink_low |

The lowest sink reaches 175 nA 50.0 us (fs_hot) to 75.9 us (sf_cold) after the ramp starts on the schematic, and 50.0 to 75.7 us on the extraction (`bias.t_start_us`).

Rows that moved by more than a tenth of their margin, all from the 20 extra contact heads and none from the extraction:
- sink_low at ss_cold (-3.95 nA of 35.2 nA) and sf_cold (-4.00 nA of 38.2 nA).
- sink_high at ff_hot (-5.57 nA, the margin grows from 27.7 nA) and fs_hot (-5.49 nA, from 32.2 nA).
- supply_current at ff_hot (-0.027 uA, the margin grows from 0.037 uA) and fs_hot (-0.027 uA, from 0.058 uA).

## Whole-DAC benches
`bias_dc`, `vref_ramp` and `pd_wake` were run in the models configuration at tt without mismatch, before with the four-unit schematic and after with the extraction (a configuration that gives bias_gen its layout), and `vref_ramp` also at sf_cold. Both pd_wake runs used the same netlists of every other block.

| Bench figure | Corner | Schematic, 4 units | Extracted |
|---|---|---|---|
| `bias_dc.i_ref_na` | tt | 249.45 nA | 244.78 nA |
| `vref_ramp.t_vref_ms` | tt | 0.3953 ms | 0.3951 ms |
| `vref_ramp.t_bias_us` | tt | 59.11 us | 59.01 us |
| `vref_ramp.vref_v` | tt | 0.57704 V | 0.57705 V |
| `vref_ramp.t_vref_wake_ms` | tt | 0.2453 ms | 0.2452 ms |
| `vref_ramp.t_vref_ms` | sf_cold | 0.6704 ms | 0.6707 ms |
| `vref_ramp.t_bias_us` | sf_cold | 70.18 us | 70.12 us |
| `vref_ramp.vref_v` | sf_cold | 0.48319 V | 0.48318 V |
| `vref_ramp.t_vref_wake_ms` | sf_cold | 0.6118 ms | 0.6113 ms |
| `pd_wake.iq_ua` | tt | 8.570 uA | 8.455 uA |
| `pd_wake.ipd_na` | tt | 2.055 nA | 2.057 nA |
| `pd_wake.t_wake_ms` | tt | 0.2469 ms | 0.2470 ms |

The supply current falls by 0.115 uA because refbuf and outbuf mirror the 1.9% lower sinks. The start-up and the wake do not move.
