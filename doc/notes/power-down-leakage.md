# Power-down gates leaking at hot corners

The first power-down inverters and the digitizer's new enable gate used L 0.15, as the other control inverters do.

## Cause
An off PMOS at minimum length with the full supply across it leaks about 20 nA at ff_hot, so each local PDB inverter added that much to the PD current, and the digitizer's enable gate added it whenever the digitizer is off.

## Fix
Every PD inverter and enable gate is at L 0.5, which brings each to about 0.04 nA at ff_hot (pd_wake and digitizer_dc, schematic).

## Supply current ringing in pd_wake
Under trapezoidal integration the supply current with PD high rang by about 1 uA from step to step, with the right average (23.8 nA at tt, before the reference had its own PD devices). pd_wake uses Gear integration, which gives a clean 23.75 nA and cuts its CPU from 69 to 52 s. The system bench keeps the trapezoidal rule for its other figures and averages the PD current over 100 us.

## Code and trim inverters at the hot corners
With every PD gate at L 0.5, the supply current with PD high was still 462 nA at ff_hot and 200 nA at fs_hot (5.98 nA at tt, system bench, clean-clone CI run of 7e0720a). About 50 nA came from each high code bit and about 20 nA from each high TRIM bit.

### Cause
The core's eight code inverters and outbuf's TRIM and CAL inverters were at L 0.15. The SoC and the logic hold the code and TRIM through power-down, so each inverter keeps one device off across the whole supply for as long as PD is high, and a minimum-length PMOS leaks tens of nanoamperes at 70 C.

### Fix
The code inverters are two fingers a side at L 0.5 (W 3 and 6), and outbuf's control inverters are at L 0.5 too (see the notes on the core's layout and on outbuf's control inverters for their edges). The system bench then gives 3.25 nA at ff_hot and 3.58 nA at fs_hot (`signoff sim signoff/anistringdac.toml system --corner ff_hot,fs_hot --samples 0` on a840606, with bias_gen, the digitizer, outbuf and the core drawn). The row pd_current_corners now holds it to 100 nA at every corner.
