# cal_ctrl in d_cosim: time reversal errors

With `timescale 1ns / 1ps` the first system runs printed "Error: time reversal ... in Icarus Shim VPI!" at several clock edges, which voids the run.

## Cause
The shim reports an error whenever ngspice rejects a time step and backs up by more than one Verilog tick, and the tick is the simulation precision (1 ps). ngspice backs up by tens of picoseconds to a microsecond after a rejected step.

## Fix
The module's timescale is `1us / 1us`. A rejected step of ngspice is then always shorter than one tick. The logic runs on a 30.5 us clock, so a 1 us tick delays its outputs by less than 4% of a period and moves no decision.
