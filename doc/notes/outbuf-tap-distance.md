# outbuf devices too far from a tap

The first drawing of outbuf had a tap at each end of every row and failed Magic's LU.2 and LU.3 at 258 places. KLayout's deck does not check the rule.

## Cause
Magic requires every n-diffusion to lie within 15 um of a p-tap and every p-diffusion within 15 um of an n-tap. The rows are up to 165 um long, so the middle of the output source, the pair rows and the second stage were far from both end taps.

## Fix
Every row has a tie strip along its full length, just above the gate buses and under the gate channel. The strip carries its contacts on li only, so the gates' met1 stubs cross it, and it joins the tap at the row's left end through a leg of tap diffusion. The farthest point of a device from its strip is then the bottom of the load's 10 um fingers, about 11 um away.

The first strip's contacts were one grid step narrow, because their centre fell half a step off the 5 nm grid and the helpers snap each edge on its own. The strip's centre line is now snapped before the contacts are drawn, and DRC is clean in both decks (`signoff run signoff/outbuf.toml`).

The second stage's fingers of W 18 raise row 1's strip to 19 um over the bottom of the load, which failed LU.2 at 13 places under the load. Row 1 now has a second strip just over the load's gate buses, between the taps at the load's ends, joined to both by legs of tap diffusion. The second stage is drawn as two strips of 12 fingers with a tap between them. The farthest point of row 1 from a tap is again the bottom of the load's fingers, 11.0 um away.
