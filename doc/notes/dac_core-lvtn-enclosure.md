# dac_core: LVTN around the tree's gates

The kit's rule lvtn.4b asks LVTN to enclose every gate by 0.18 um. signoff's KLayout deck (`sky130A_mr.drc`) does not hold that rule, and Magic's deck, LVS and extraction do not see a shortfall: the devices extract as lvt with LVTN just covering each gate.

## Cause
A tree column's LVTN box that ends 0.005 um beyond the outer gate edges of its p strip passes every check of `signoff run signoff/dac_core.toml`, and breaks lvtn.4b twice in every mux, 510 markers over the 255 muxes. The planted fault `tests/faults/dac_core_lvtn_gate_enclosure.patch` draws exactly that.

## Fix
- `column()` in `layout/dac_core.py` draws each strip's LVTN from its first gate's left edge less 0.18 um to its last gate's right edge plus 0.18 um, for the n and the p strip alike.
- `tests/test_kit_rules.py` runs lvtn.4b from the kit's `sky130A.lydrc` (front-end rules on, one thread) on every drawn block in `make test`, and catches the planted fault from `signoff/dac_core.toml`.
- The extracted netlist that the benches simulate is the same byte for byte with either LVTN box (`signoff run signoff/dac_core.toml --only pex`, local), so no figure of a bench moves.
