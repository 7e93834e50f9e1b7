# vref_5t: drawn layout

`layout/vref_5t.py` draws the reference with gdstk into `build/gds/vref_5t.gds`. The block is 43.2 um wide and 33.9 um high, 1466.6 um² as lvs reports it (`vref_5t.area_um2`). The two unit rows lie side by side along the bottom, the regulation loop, the kick and the power-down devices stand above them, and six met3 tracks run along the top.

## Unit rows
- The zero-VGS row holds xm3a to xm3j and the diode row xm5a to xm5s, each with a dummy at both ends. Every unit is one finger of W 4 um and L 0.35 um at a pitch of 1.2 um, with its source on the left, its drain on the right and its gate bar below.
- The zero-VGS row sits in the vs well. Gates and sources go down to a vs bus over the well's tap, and the drains go up to the n1 rail.
- The diode row sits in its own well on VREF. Sources go up to the VREF rail, which lies over the well's tap, and drains and gates go down to the VSS tap under the row.
- The dummies have every terminal on their row's well net (vs or VREF), so LVS drops them as shorted devices.
- The 10 : 19 ratio enters VREF only through n UT ln(ratio), so the wells are not interleaved. One PSDM box covers each row.

## Regulation loop, kick and power-down
- xm1 (W 20 um, one finger) stands in the vs well above the right end of the zero-VGS row, and its gate bar drops straight onto the n1 rail. Its source reaches the vs bus on met2.
- xm4 has its own n1 well beside xm1, with the tap beside its source. Its drain drops onto the VREF rail. A met1 link joins xm1's gate, the n1 rail, xm4's source and the tap.
- xm2 has its own n2 well. One met1 line along the top joins xm1's drain, xm4's gate bar and xm2's gate and source.
- Metal plates left of xm1, above the zero-VGS row, couple n2 to n1 and to vs. met1 on n1 rises from the n1 rail, met2 on n2 is fed from xm1's drain, and met3 lies on n1 over the lower part and on vs over the upper part, which a met3 riser joins to the kick's vs tap. They set n2's state at the end of the supply ramp (see the note "Reference start-up against the supply, drawn").
- The kick PMOS (xkp, xkd, xko) sit at the top of the vs well, away from the units, with their sources on a vs tap beneath them. The NMOS switches xkn, xkv, xpv and xps stand over the right part of the diode row, so xkv and xpv reach the VREF rail in 1.5 um. The header xhd has its own VDD well to their right.
- kg, kd, vs, KICK, IBN_KICK and PD reach the met3 tracks on met2 stubs. VSS reaches xm2 and the NMOS switches on a met2 line to a p-tap strip at the right edge, which joins the VSS tap under the diode row.

## Matching data
The order of each row is held in `ZERO_VGS_ROW` and `DIODE_ROW`, which the drawing places from. `matched()` returns for each name (the schematic's instance, or "dummy") the centre of each drawn unit with its W, L and orientation, the direction from source to drain, which reads "right" for every unit and dummy.

## Ports

| Port | Layer | Place |
|---|---|---|
| VDD | met1 | tap strip of the header's well |
| VSS | met1 | tap under the diode row |
| VREF | met1 | rail over the diode row |
| KICK, IBN_KICK, PD | met3 | their tracks at the left edge |

## Extraction
`signoff extract signoff/vref_5t.toml vref_5t` writes `build/extracted/vref_5t.spice` in about a second. It holds 148.4 fF of wiring capacitance (`vref_5t.wiring_fF`) in place of the four estimated wire loads of the schematic (11 fF in all), which are gone. Magic extracts the n-well's capacitance to the substrate at 120 aF/um². The capacitance below is the total on each net, couplings included.

| Net | Estimated load | Extracted |
|---|---|---|
| VREF | 5 fF | 46.6 fF, of which 42.4 fF to VSS. The VREF well (129.7 um²) gives 15.6 fF of it, and most of the rest couples the diode units' drains and gates on VSS to their sources and well. |
| n1 | 2 fF | 37.8 fF, of which 15.1 fF to vs along the zero-VGS drains and xm1, 11.2 fF to n2 and 8.8 fF to VSS. The n1 well (44.9 um²) gives 5.4 fF of the part to VSS, and the plates' met1 another 2.2 fF. |
| n2 | 2 fF | 23.0 fF, of which 11.2 fF to n1 (9.2 fF from the plates), 5.6 fF to VSS (2.2 fF from the n2 well) and 5.2 fF to vs (2.4 fF from the plates) |
| vs | 2 fF | 48.9 fF, of which 21.9 fF to VSS |
| VREF to n1 | none | 2.6 fF, along xm4 |

## Rows from schematic to extraction
The rows of `signoff/vref_5t.toml` run two DC benches on the reference alone, with KICK and PD held low and IBN_KICK open: `vref` gives VREF and the supply current at the corner and the box TC over 0 to 70 C at 1.62, 1.8 and 1.98 V, and `vref_line` sweeps the supply down from 1.98 V for the line regulation. The schematic column is `signoff sim signoff/vref_5t.toml vref vref_line --schematic`, the extracted one the run of `signoff run signoff/vref_5t.toml` that ended SIGNOFF PASS. The extraction has capacitance only, so both agree to the digits given.

| Row | Limit | tt | ss_cold | ff_hot | fs_hot | sf_cold |
|---|---|---|---|---|---|---|
| vref_tc and vref_tc_margin, worst of the three supplies | at most 250 and 200 ppm/C | 91.7 | 100.1 | 162.4 | 163.1 (1.62 V) | 110.6 |
| vref_line_reg | at most 0.5 %/V | 0.239 | 0.224 | 0.441 | 0.440 | 0.340 |
| vref_level | 0.45 to 0.72 V | 0.5770 | 0.4960 | 0.6780 | 0.7000 | 0.4825 |
| vref_current | printed | 32.4 nA | 0.219 nA | 2.85 uA | 6.96 uA | 55.1 pA |

## Models configuration
The benches below were run without mismatch in the models configuration, `signoff/anistringdac.toml`, with bias_gen and the core drawn, first with the reference's schematic and its wire loads, then with vref_5t's layout key added. The digitizer was drawn in both `pd_wake` runs. The `vref_ramp` and `pd_wake` figures of the extracted column were run again once the plates on n2 were drawn (`signoff sim signoff/anistringdac.toml vref_ramp pd_wake --corner C --samples 0`). The DC figures did not move with the plates.

| Bench figure | Corner | Schematic | Extracted |
|---|---|---|---|
| `vref_ramp.t_vref_ms` (row vref_startup, at most 1.0 ms) | tt | 0.3946 ms | 0.3947 ms |
| | ss_cold | 0.4543 ms | 0.4706 ms |
| | ff_hot | 0.3940 ms | 0.3940 ms |
| | fs_hot | 0.3940 ms | 0.3940 ms |
| | sf_cold | 0.6573 ms | 0.6943 ms |
| | sf_cold at 1.98 V | 0.6839 ms | 0.6992 ms |
| `vref_ramp.t_vref_wake_ms` | sf_cold | 0.5697 ms | 0.6947 ms |
| | sf_cold at 1.98 V | 0.5136 ms | 0.6256 ms |
| `vref_ramp.vref_v` | every corner | 0.4825 to 0.7000 V | the same |
| `vref_ramp.iref_na` | every corner | 55.1 pA to 6.96 uA | the same |
| `vref_tc.vref_tc_ppm` | worst, ff_hot | 162.38 ppm/C | 162.39 ppm/C |
| `tc.tc_ppm` (rows tc_fullscale, tc_margin) | fs_hot at 1.62, 1.8, 1.98 V | 163.51, 161.55, 159.84 ppm/C | the same |
| `linereg.lr_pct_per_v` (rows line_reg, line_reg_margin) | ff_hot | 0.4423 %/V | 0.4423 %/V |
| `pd_wake.t_wake_ms` | sf_cold | 0.4619 ms | 0.5609 ms |
| `pd_wake.out_shift_uv` | sf_cold | -13.2 uV | +136.1 uV |

The start-up at sf_cold is 0.037 ms slower than the schematic's, 0.019 ms of it from the plates, and keeps 0.31 ms of margin. No other row of either configuration moved by a tenth of its margin at a corner of CI. In `pd_wake`, OUT before PD, about 1 ms after the kick, reads 0.14 mV lower than at the end of the run, because VREF at 1.62 V approaches its final value from below after its decay, and the wake takes 0.10 ms longer. Neither bench figure has a row, and the shift is 0.05 LSB.

## Start-up at sf, 0 C, 1.98 V
At the crossing sf, 0 C, 1.98 V, which CI does not run, the first drawing moved vref_startup from 0.684 to 0.784 ms, while the run at 1.62 V moved from 0.657 to 0.675 ms only. The extracted capacitance of n2 to VSS made xm1 overcharge n2 as the faster ramp ended, so n2 stood 53 mV above its final value when KICK fell, and it returns only on xm2's leakage. The plates on n2 bring the crossing to 0.699 ms against 0.694 ms at 1.62 V. The cause, the runs by hand that sized the plates and the other corners are in the note "Reference start-up against the supply, drawn".
