# outbuf comparator stuck after a large overdrive

With CAL high and no clamps, the outbuf_cal bench at tt stepped the trim from the code above balance to the code just below it, which the comparator sees as about +0.08 mV. OUT had parked at 28 mV on the earlier decision and climbed only to 57 mV in the next 30 us.

The cause is the saturated second stage. Once OUT reaches a rail, the output NMOS (or the PMOS source) leaves saturation, the second-stage gain drops to about one, and x integrates the first-stage current into about 2 pF with nothing to stop it. A small overdrive after that carries about 1 nA, so bringing x back takes far longer than a clock period.

We fixed it with two clamps from x to OUT that are switched in only while CAL is high. They hand the spare first-stage current to OUT once OUT falls to about 0.3 V or rises to about VDD - 0.3 V, so x stays within a few millivolts of balance. Each clamp gate is biased by a replica stack of two diodes at a few nA, which makes the clamp levels track the corner.

A first attempt put a regular NMOS clamp gate on the tail node. That clamp held OUT near 0.39 V, which is as high as x itself, so the device conducted both ways and tied x to OUT. OUT then sat at 0.396 V for either decision (outbuf_cal, tt). The replica bias keeps the lower clamp level about 0.1 V below x.

After the fix, outbuf_cal gives a decision time of 7.6 us (ss_cold), 9.6 us (tt) and 12.1 us (ff_hot) for codes one step beyond balance.
