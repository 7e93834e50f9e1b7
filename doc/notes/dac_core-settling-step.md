# dac_core: slowest code step for tree settling

The first core_dc bench stepped the code from 16 to 240, as the settle row does, and read 264 ns at ss_cold. Hand runs of the ss_cold deck with other steps gave:

| Step | Settling to 0.5 LSB (ns) |
|---|---|
| 16 to 240 | 264 |
| 240 to 16 | 135 |
| 0 to 255 | 199 |
| 128 to 127 | 311 |
| 127 to 128 | 369 |

The mid-scale step is the slowest, because every level of the tree switches, every internal node moves, and the tap impedance is highest at tap 128. The 16 to 240 step leaves the lower five levels unchanged.

core_dc now steps from 127 to 128 into 0.1 pF. It reads 332 ns at tt, 369 ns at ss_cold and 295 ns at ff_hot, against the 1 us budget.
