# Reference start-up growing with the supply

At sf, 0 C the reference settled within VREF/256 0.670 ms after the start of the supply ramp at 1.62 V, but 0.932 ms at 1.98 V (`vref_ramp`, schematic reference and bias), against the project's 1.0 ms. KICK fell at 0.394 ms in both runs.

## Cause
The kick current went into n1, so xm4 carried it into VREF. When KICK fell, xm4's current dropped from the kick's 150 to 220 nA to the reference's 55 pA, and its VSG fell by about 0.3 V in a few microseconds. n1 fell with it and pulled n2 down through xm4's gate capacitance. How far n2 went below its final value depended on where the supply ramp and the kick had left it:

| Supply | n2 during the kick | n2 final | n2 lowest after the release | VREF lowest after the release |
|---|---|---|---|---|
| 1.62 V | 1.296 V | 1.116 V | 1.056 V | 0.4819 V, final 0.4832 V |
| 1.98 V | 1.542 V | 1.480 V | 1.318 V | 0.4754 V, final 0.4847 V |

At 1.98 V, xm1 then saw 0.12 V more VSG than at rest and drove n2 above its final value. Only xm2's leakage of a few tens of picoamperes brings n2 down, so xm4 was starved and VREF sat 9 mV low, recovering over half a millisecond.

## Fix
xko now feeds the kick into VREF through an NMOS switch xkv, gated by KICK, so xm4 carries only the reference's own current throughout and the loop settles during the kick. Once KICK falls, VREF decays from above through the diode units alone. xkv is an NMOS so that its junction on VREF faces VSS, since ngspice's gmin across a junction to the supply would move with VDD and cost line regulation at sf, 0 C.

| Run (`vref_ramp`, schematic) | Before | After |
|---|---|---|
| sf, 0 C, 1.62 V | 0.670 ms | 0.657 ms |
| sf, 0 C, 1.98 V | 0.932 ms | 0.684 ms |
| wake from PD at sf, 0 C, 1.62 V | 0.612 ms | 0.570 ms |
| ss_cold | not run | 0.454 ms |
| tt, ff_hot, fs_hot | not run | 0.394 to 0.395 ms, the end of the kick |

VREF at sf_cold moves from 0.4832 to 0.4825 V, because xkv's junction draws ngspice's gmin current of about 0.5 pA from VREF. The full-scale TC and line regulation at fs_hot, ff_hot and sf_cold stay within 0.01 ppm/C and 0.005 %/V of their figures before, except the TC at sf_cold, which falls from 118.5 to 111.7 ppm/C at 1.62 V (`tc`, `linereg`, schematic blocks and the extracted core).
