# bias_gen via off the layout grid

The first DRC run of the drawn bias generator failed via.1a in KLayout and Magic at one via1, the one that takes PG from the mirror's gate bus down to its track. KLayout measured it 0.145 um wide against the 0.15 um minimum.

## Cause
The via sat halfway between the mirror's drain column and the second gate, at x = 11.7525 um. The drawing helpers snap each edge of a box to the 5 nm grid on its own, so a centre that is half a step off the grid gives a cut that is one step narrow.

## Fix
The layout script rounds every stub's x to 10 nm before it draws the via, so both edges of every cut land on the grid. DRC is clean in both decks (`signoff run signoff/bias_gen.toml`).
