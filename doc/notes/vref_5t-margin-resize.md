# vref_5t resize for TC and line-regulation margin

The first reference held the thinnest margins of the design: 226.6 ppm/C full-scale TC at fs, 1.62 V against 250, and 0.92 %/V line regulation at fs_hot against the stretch row's 0.5 %/V. The resize kept the topology (zero-VGS source, cascode, diode, two-device regulation loop, kick) and every L at 0.35 um or more. Each attempt was checked at sf_cold first, where the current is least and the start-up slowest.

| Attempt | Sizes | Worst TC, worst LR | sf_cold: TC, LR, t_vref, VREF, current |
|---|---|---|---|
| before | 4 xm3, xm4 4/1, xm1 4/1, xm2 4/0.35, 11 xm5 | 226.6 ppm/C, 0.92 %/V (fs_hot) | 141 to 144 ppm/C, 0.59 %/V, 0.91 ms, 0.480 V, 34.7 pA |
| A | 8 xm3, xm4 32/0.5, xm1 16/1, 18 xm5, PD header | 184, 0.50 | 109, 0.42, 1.22 ms, 0.485 V, 60.5 pA |
| B | xm4 and xm1 16/0.35, 15 xm5 | 177, 0.48 | 117, 0.43, 0.80 ms, 0.487 V, 56 pA |
| C | 10 xm3, xm4 and xm1 20/0.35, 19 xm5, xm2 8/0.4 | 163, 0.479 (sf_cold) | 116, 0.48, 0.65 ms, 0.484 V, 55 pA |
| D (built) | C with the kick into n1 | 163.5, 0.443 | 118.4, 0.334, 0.670 ms, 0.483 V, 54.8 pA |

Attempts A to C were sized with a block deck that agreed with the signoff benches within 1 ppm/C and 0.001 %/V; start-up came from `vref_ramp`. D is from the signoff benches tc, linereg and vref_ramp on the schematic, without mismatch.

## Start-up of 1.22 ms at sf_cold (attempt A)
### Cause
xm1 16/1 and xm4 32/0.5 put about 136 fF of gate each on n1 and n2, and the regulation loop, running on a few pA, had not settled when KICK fell.
### Fix
Short, wide xm1 and xm4 (20/0.35).

## TC at fs, 1.62 V worse than at 1.8 V
### Cause
xm4 was nearly in triode (VSD 0.075 V), because xm1's VSG was 0.86 V.
### Fix
Wider xm1 and xm4, which lowers both VSGs.

## Line regulation at ff_hot and fs_hot
### Cause
xm2's DIBL, about 35% of current change over the supply range, moves xm3's VSD through xm1, while the pfets' gm/ID is only about 17 at 70 C. At fs_hot xm2 was also in triode.
### Fix
xm4 now keeps xm2 out of triode, and xm2 went to 8/0.4.

## ngspice's gmin at sf_cold
### Cause
ngspice puts 1 pS across every junction, a large share of a 50 pA reference at 1 to 2 pA each. With the kick's output device on VREF, its drain junction faced the VDD well and cost about 0.14 %/V of line regulation at sf_cold. With gmin at 1e-15 S in a trial run, sf_cold reads 0.21 %/V and 176 ppm/C instead of 0.34 %/V and 118 ppm/C, both inside the targets.
### Fix
The kick's output device drives n1, whose junction sees only xm3's VSD, and the kick lifts VREF through the cascode. The signoff runs keep ngspice's default gmin.
