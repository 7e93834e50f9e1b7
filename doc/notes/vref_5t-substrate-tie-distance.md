# vref_5t substrate tie beside the VREF well

With the unit implants mended, DRC still failed in two places at the right end of the diode row. KLayout reported psdm.1 between the row's implant and the p-tap that carries VSS up the right edge of the block, and Magic reported diff/tap.10 (n-well overlap of n-tap under 0.18 um) along the end of the VREF tap, although that tap was drawn exactly 0.18 um inside the well.

## Cause
The VSS p-tap stood 0.12 um from the VREF well, so its PSDM came 0.27 um from the diode row's PSDM against 0.38 um. Magic reports a p-tap that close to the well as a fault of the well's own n-tap enclosure. With the p-tap moved away and the n-tap left 0.18 um inside the well, Magic's report goes too.

## Fix
The VSS p-tap now stands 0.42 um from the VREF well, so its implant keeps 0.47 um from the row's. DRC is clean in both decks (`signoff run signoff/vref_5t.toml`).
