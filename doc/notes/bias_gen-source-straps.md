# bias_gen sink sources open from VSS

In the first LVS run of the drawn bias generator the sources of xk1, xk2, xn1 and xk3 were four nets of their own, and DRC reported met1 spacing of 0.035 um just below each of them.

## Cause
Each source strap ran from the VSS rail up to 0.1 um inside the bottom edge of the diffusion. On the narrow start-up devices that reaches the contact column's met1, but on the 2 um sink strips the lowest contact sits 0.28 um above the edge, so the column's met1 starts 0.135 um up and the strap stopped 0.035 um short of it.

## Fix
Every strap to a rail now runs to the middle of its strip, where it always overlaps the column's met1. LVS matches and DRC is clean (`signoff run signoff/bias_gen.toml`).
