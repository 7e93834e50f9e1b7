# System bench: final values from the start-up run itself

The system bench judges start-up against the final VREF and OUT.
Those values, with VTOP and the reference current, are taken from the same transient and the same mismatch draw, at the end of the code-240 hold.

## First failure: no second analysis after the co-simulated transient
The bench first took the final values from an operating point run after the transient in the same deck, at the final TRIM.
ngspice refused it with "This VVP simulation has already run and can not be reused", and the d_cosim instance came back with no ports.
The Icarus engine behind d_cosim is started once per circuit and cannot be restarted, so any analysis after the transient fails in a circuit that holds the logic.

## Second failure: a second deck draws other devices
The bench then ran a second deck of the same blocks at the final TRIM and code 240, whose operating point gave the final values.
That deck's netlist differs from the transient's, so under mismatch one seed draws other devices in it.
At ss, 1.98 V, 0 C, mismatch sample 2, the transient was flat from 1.5 ms at VREF 0.49884 V and OUT 0.74082 V, while the second deck gave 0.49636 V and 0.72817 V (3.6 LSB), and t_vref_ms and t_ready_ms read 2.2 ms, not settled, in 2 of 3 samples at every crossing.

## Fix
`benches/system/system.py` runs `system_tran.sp` alone.
The deck averages VREF, OUT, VTOP and the reference current over the last 20 us of the code-240 hold (2.18 to 2.2 ms), and the same averages of VREF and OUT over 1.88 to 1.9 ms.
The difference of each pair is printed as its drift over the last 300 us of the hold:

| Figure | Meaning |
|---|---|
| `vref_drift_uv` | change of VREF from 1.88-1.9 ms to 2.18-2.2 ms, magnitude |
| `out_drift_uv` | change of OUT over the same windows, magnitude |

Each start-up band is narrowed by its drift (VREF/256 less `vref_drift_uv`, 1 LSB less `out_drift_uv`), so a waveform still creeping at the end of the hold cannot pass.
A band that the drift closes completely reads as not settled (2.2 ms), which fails the rows.
The start of the code sequence, t1 of `system_tran.sp`, is read from the deck.

## Result
Three mismatch samples at tt (`signoff sim`, schematic netlists) ran through both methods on the same netlists.
With the second deck, samples 2 and 3 read t_vref_ms and t_ready_ms 2.2 ms and gain_err_lsb 3.23 and 1.71, while the same transients were flat through the hold.
With the final values of the run itself, all three read t_vref_ms 0.372 and t_ready_ms 1.165, gain_err_lsb -0.07 to -0.12, and both drifts 0 uV, which is below the 0.1 uV that ngspice's measures resolve at these levels.
Without mismatch at tt, ss_cold, ff_hot and fs_hot the drifts read 0 uV as well, t_vref_ms 0.372 to 0.458 and t_ready_ms 1.165.
