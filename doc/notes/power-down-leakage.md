# Power-down gates leaking at hot corners

The first power-down inverters and the digitizer's new enable gate used L 0.15, as the other control inverters do.

## Cause
An off PMOS at minimum length with the full supply across it leaks about 20 nA at ff_hot, so each local PDB inverter added that much to the PD current, and the digitizer's enable gate added it whenever the digitizer is off.

## Fix
Every PD inverter and enable gate is at L 0.5, which brings each to about 0.04 nA at ff_hot (pd_wake and digitizer_dc, schematic).

## Supply current ringing in pd_wake
Under trapezoidal integration the supply current with PD high rang by about 1 uA from step to step, with the right average (23.8 nA at tt, before the reference had its own PD devices). pd_wake uses Gear integration, which gives a clean 23.75 nA and cuts its CPU from 69 to 52 s. The system bench keeps the trapezoidal rule for its other figures and averages the PD current over 100 us.
