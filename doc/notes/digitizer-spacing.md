# digitizer implants and diffusion too close

The first DRC run of the drawn digitizer failed in both decks, while LVS already matched.

## Cause
- Each device drew its own NSDM or PSDM and LVTN box. The devices stand 0.3 um apart along a row, so neighbouring implant boxes were 0.05 um apart against the 0.38 um spacing rule (nsdm.1, psdm.1), and the LVTN of neighbouring gain stages 0.16 um apart (lvtn.2).
- xh1's diffusion stood 0.19 um from xiop's, against 0.27 um (difftap.3).

## Fix
One implant box covers each row, and LVTN runs unbroken across the gaps between neighbouring lvt devices, in `draw_row`. The first stage and everything right of it moved 0.1 um to the right. DRC is clean in KLayout and Magic (`signoff run signoff/digitizer.toml`).
