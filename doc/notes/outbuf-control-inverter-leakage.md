# outbuf control inverters leaking at hot corners

With PD high the DAC's supply current rose at the hot corners partly because of outbuf's six control inverters (calb and trimb4 to trimb0). They used L 0.15, as the first power-down inverters did.

## Cause
Each inverter holds one device off across the whole supply, the PMOS where its input is high and the NMOS where it is low. At minimum length the off PMOS leaks about 20 nA at ff_hot. The logic holds TRIM through power-down, so the leakage stays for as long as PD is high.

## Fix
Every control inverter is at L 0.5, as the PD inverters are. The calb inverter drives the gates of six switches, so it is widened to W 2 and W 5 to keep its edges. Each trimb inverter drives one switch gate and is at W 1 and W 2.

| Inverter | Edges at tt, L 0.15 | Edges at tt, L 0.5 |
|---|---|---|
| calb, fall and rise, 10 to 90% | 94 and 109 ps | 99 and 119 ps |
| trimb4, fall and rise, 10 to 90% | 20 and 24 ps | 40 and 66 ps |

The edges come from a transient of outbuf alone with CAL and TRIM4 driven by sky130_fd_sc_hd__buf_1 cells (schematic, tt). The trim code changes once a clock period of 1 us, so the slower trimb edges cost nothing.

Outbuf alone at ff_hot with PD high draws 104 nA with TRIM at 11111 and CAL low, and 21 nA with TRIM at 00000 and CAL high, before the change. After it, it draws 0.16 nA in either state (operating point of the schematic, less the 250 nA of the bench's IBN sink, which PD steers to VDD).
