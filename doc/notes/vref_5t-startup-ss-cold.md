# vref_5t start-up at ss_cold

We ran the reference on the 100 us supply ramp at ss, 1.62 V, 0 C before sizing the rest of the block, with a 50 fF kit capacitor on VREF standing in for the refbuf input. The core is the 5T-PMOS of "EAVREF: a variability-aware evolutionary-algorithm tool for ultra-low-power CMOS voltage references in SkyWater 130 nm" (section 1.1.4), with the zero-VGS devices and the diode at L = 0.35 um. Its own start-up test (section 3.3.3) needed 3.67 ms at typical with longer devices.

## What was seen
- Without the kick, N1 and N2 settle about 0.2 ms after the ramp starts, but VREF climbs almost linearly and only stays within VREF/256 from 0.70 ms. The reference draws 0.14 nA here against 19.8 nA at tt.
- VREF is the slow node because it is charged by the zero-VGS current of xm3 alone, into the diode's own capacitance plus the load.
- With the kick, VREF sits at 0.77 V while KICK is high and falls back to 0.492 V within 0.11 ms of KICK falling, so it settles at 0.50 ms.

## Cause and fix
The charging time is C/I of VREF, which does not change with the width chosen. The kick mirrors the 250 nA IBN_KICK current into VREF only, so VREF starts above its final value and settles in the diode's logarithmic decay (a few times C n UT / I). N1 and N2 need no help because they settle well inside the kick.

The first kicked run showed no gain at all, because bias_gen itself took about 1 ms to start at ss_cold (see the bias_gen start-up note). After that fix the kicked run above is the vref_ramp bench at ss_cold.
