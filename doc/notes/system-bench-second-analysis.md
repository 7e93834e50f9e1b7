# System bench: no second analysis after the co-simulated transient

The system bench first took the final VREF and OUT from an operating point run after the transient in the same deck, at the final TRIM.
ngspice refused it with "This VVP simulation has already run and can not be reused", and the d_cosim instance came back with no ports.

## Cause
The Icarus engine behind d_cosim is started once per circuit and cannot be restarted, so any analysis after the transient fails in a circuit that holds the logic.

## Fix
The system bench is a command bench (`benches/system.py`). It runs the transient deck, reads the final TRIM from it, and then runs a second deck of the same netlist at the same corner with TRIM at that code and code 240, whose operating point gives the final values. Both start-up times are measured against those values with `anistringdac.measure.entry_time`.
