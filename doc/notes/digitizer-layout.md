# digitizer: drawn layout

`layout/digitizer.py` draws the digitizer with gdstk into `build/gds/digitizer.gds`. The block is 49.0 um wide and 15.7 um high, 770.5 um² as lvs reports it (`digitizer.area_um2`). The NMOS devices hang from one line along the bottom, the PMOS devices stand on one line along the top, and a channel of ten met3 tracks runs between the two rows of gate bars.

## Floorplan
- From the left: the PD inverter, the enable NAND (xien in series with xipn, xiep beside xipp), the enable inverter, the first stage with its header xh1, footer xf1 and hold-off xk1, then the three long gain stages.
- An inverter's NMOS and PMOS share their left edge, so their gate stubs and drain stubs meet in the channel on one met2 line.
- Every device is one finger with the schematic's W and L. Series devices (xien and xipn, xn1 and xf1, xh1 and xp1) and xk1 beside xp1 are joined on met1 between their facing contact columns.
- Each row has one implant over it, and LVTN runs unbroken across the gaps between the lvt gain stages, so no two pieces of either sit closer than their spacing rule.
- The channel tracks are, from the bottom: PD, pdb, EN, enb, enable, IN, n1, n2, n3 and DIG. Each terminal reaches its track on a met2 stub, and the script refuses a stub within 0.6 um of another net's.
- The digitizer needs no matching; its trip point is set by the lvt pair's thresholds.

## Ports

| Port | Layer | Place |
|---|---|---|
| VDD | met1 | rail along the top, over the n-tap |
| VSS | met1 | rail along the bottom, over the p-tap |
| PD, EN, IN, DIG | met3 | their tracks at the left edge |

## Extraction
`signoff extract signoff/digitizer.toml digitizer` writes `build/extracted/digitizer.spice` in about a second, with 79.0 fF of wiring capacitance in all (`digitizer.wiring_fF`). The estimated wire loads of the schematic (2 fF on each of n1, n2 and n3) are gone. The extraction gives, couplings included:

| Net | Estimated load | Extracted |
|---|---|---|
| n1 | 2 fF | 9.7 fF |
| n2 | 2 fF | 9.7 fF |
| n3 | 2 fF | 9.0 fF |
| DIG | none | 7.2 fF |
| IN | none | 8.5 fF |
| enb, enable, pdb | none | 7.7, 6.5 and 5.2 fF |

## Rows from schematic to extraction
The rows of `signoff/digitizer.toml` run the `trip` bench at every corner: a DC sweep of IN from 0 V to VDD through 1 kohm with EN high, then an operating point with EN low and IN at the trip point. The schematic figures come from `signoff sim signoff/digitizer.toml trip --schematic`, the extracted ones from the run of `signoff run signoff/digitizer.toml` that ended SIGNOFF PASS. The extraction holds capacitance only, so the DC figures are the same.

| Corner | Trip point less VDD/2, schematic | Extracted | Off current, extracted |
|---|---|---|---|
| tt | -0.0285 V | -0.0285 V | 0.016 nA |
| ss_cold | -0.0575 V | -0.0575 V | 0.012 nA |
| ff_hot | 0.0075 V | 0.0075 V | 0.19 nA |
| fs_hot | 0.0735 V | 0.0735 V | 0.62 nA |
| sf_cold | -0.1195 V | -0.1195 V | 0.013 nA |

The limits are VDD/2 +- 0.25 V and 10 nA off, the digitizer's budgets, and DIG rises with IN at every corner. No row moved.
