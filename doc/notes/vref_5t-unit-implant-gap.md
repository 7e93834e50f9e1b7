# vref_5t implant gaps between the reference units

The first DRC run of the drawn reference failed psdm.1 in KLayout at every gap between two neighbouring units of the diode row and the zero-VGS row (31 places), with 0.02 um of space against the 0.38 um minimum.

## Cause
The units sit at a pitch of 1.2 um, which leaves the minimum diffusion spacing of 0.27 um between them. The drawing helper encloses each unit's diffusion in its own PSDM by 0.125 um, so the implants of two neighbours stopped 0.02 um apart.

## Fix
The layout script draws one PSDM box over the whole of each unit row, so the implant has no gap inside a row. The pitch, and with it the area of the VREF well, stays as it was. DRC is clean in both decks (`signoff run signoff/vref_5t.toml`).
