# dac_core: drawn layout

`layout/dac_core.py` draws the core with gdstk into `build/gds/dac_core.gds` (`make layout`), and `layout/plot.py` renders `doc/plots/dac_core_layout.png` from it with KLayout's Python module. The core is 193.0 um wide and 358.8 um high, 69241 um² as lvs reports it. The string array is on the left, its jumps run in met3 on both sides of it, and the tree's eight columns are on the right.

## String
- The 256 units are drawn as one cell, vertical, with current flowing upwards in every unit. They are placed in 16 rows of 16 at a pitch of 4.0 um by 20.0 um.
- A ring of 68 dummies surrounds the array, so every row has a dummy at both ends. Each dummy is covered by met1, which shorts it, and the ring of met1 is tied to VSS.
- The top head of a unit is joined to the bottom head of the next unit by a met1 wire 0.7 um wide that runs down the gap between them. Every unit has the same wire, so the wire adds the same resistance to every step.
- Segments 2k and 2k+1 of 16 units sit in rows 7-k and 8+k. Even segments run left to right and odd segments right to left, so a linear gradient of sheet resistance cancels over each pair of rows in both directions.
- The rows of a pair are joined by met3 jumps 1.5 um wide beside the array, nested so that no jump crosses another.

The gradient and wire figures below are calculated from the drawn unit positions and the kit's sheet resistances, not simulated (the extraction is capacitance only).

| Case | Endpoint INL, codes 8 to 247 |
|---|---|
| gradient of 100 ppm/um along y, drawn order | 0.12 LSB |
| the same gradient, rows filled in plain order | 0.90 LSB |
| gradient of 100 ppm/um along x, drawn order | 0.024 LSB |
| resistance of the 15 jumps (86 ohm in all) | 0.013 LSB |

## Tree
- Each tap has a met2 strap from its wire between units to the level-1 column. Level-1 muxes sit eight to a string row at a 2.2 um pitch.
- A mux is one n strip and one p strip, each with two gates and a shared output contact. in0 enters on met1 below the output track and in1 above it.
- Each level has its own column. A mux sits where its in0 track continues the output track of its first input, and its in1 takes a met2 jog in the channel between columns.
- The gates of a column are four poly lines that run its full height, one for each of CODE and its complement on each strip. Each line has a met3 strap above it, contacted between the string rows.
- The complement inverter of a bit sits at the foot of its column, two fingers a side at L 0.5 (W 3 and 6), drawn with the shared `layout/draw.py` helpers. At L 0.15 their off PMOS leaked about 50 nA each at ff_hot with PD high and the code bit high. Into 0.45 pF their edges are 1.2 ns falling and 3.0 ns rising, against 1.7 and 2.7 ns at L 0.15 (a transient of the two inverters alone at tt).
- Every column has a p-tap stripe beside its NMOS and an n-tap stripe in its n-well, over its full height.
- LVTN covers each strip of a column over its full height, from 0.18 um left of its first gate to 0.18 um right of its last (the kit's rule lvtn.4b; `tests/test_kit_rules.py` holds it).

## Ports

| Port | Layer | Place |
|---|---|---|
| VDD | met1 | rail along the foot of the tree |
| VSS | met4 | from the bottom end of the string to the tree's met1 rail |
| VTOP | met3 | stub at the top end of the string, left of the array |
| CODE7 to CODE0 | met2 | foot of each column, up to its inverter |
| TAP | met1 | output track of the level-8 mux |
| MID | met3 | jump between segments 7 and 8 |

## Extraction
`signoff extract signoff/dac_core.toml dac_core` takes about 4 s and writes `build/extracted/dac_core.spice` with the schematic's port order. It keeps every unit as a `sky130_fd_pr__res_high_po_2p85` device with l=14.2, whose model carries the body and contact mismatch terms, so resistor mismatch stays active wherever the extracted core is simulated. At tt that model gives the same 1760.6 ohm for a unit as the generic `sky130_fd_pr__res_high_po` of the schematic. The wiring capacitance is 6726 fF in all (pex, `dac_core.wiring_fF`):

| Nets | Wiring capacitance |
|---|---|
| a tap | 17.7 fF on average, 9.8 to 77.6 fF, the most on taps that end a row and carry a jump |
| a tree node | 2.8 fF on average |
| TAP | 1.0 fF |
| a code line or its complement | 173 to 207 fF |

## Linearity of the drawn core
Row core_inl of `signoff/dac_core.toml` sweeps the code through the extracted core alone, without mismatch, with VTOP at 1.04 V behind 100 ohm and TAP loaded by one input device of the output buffer's pair. The run that closed SIGNOFF PASS read:

| Corner | Endpoint INL, codes 8 to 247 |
|---|---|
| tt | 8.2e-6 LSB |
| ss_cold | 8.7e-6 LSB |
| ff_hot | 8.9e-4 LSB, the tree's leakage at 70 C |

With the extraction capacitance only, these figures carry neither the wire resistance nor a gradient, which the calculation above bounds.
