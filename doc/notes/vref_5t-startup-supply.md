# Reference start-up against the supply, drawn

The kick holds VREF at about 0.787 V until KICK falls at 0.394 ms, and the regulation loop (xm1, xm2, xm3, xm4) is meant to settle at its own current meanwhile. Once KICK falls, VREF decays through the diode units to its final value. With the reference drawn, `vref_ramp.t_vref_ms` at sf, 0 C was 0.675 ms at 1.62 V but 0.784 ms at 1.98 V (`signoff sim signoff/anistringdac.toml vref_ramp --corner sf_cold --samples 0`, with and without `--at vdd=1.98`, extracted reference and bias). The schematic gave 0.657 and 0.684 ms.

We found that the supply ramp, not the kick, sets n2's state when KICK falls, and that the extracted capacitance of n2 and n1 to VSS shifts that state with the supply. The first attempt, metal plates in the layout that couple n2 to n1 and to vs, brings the start-up to 0.694 ms at 1.62 V and 0.699 ms at 1.98 V.

## Cause
Unless noted, the figures in this section come from runs of the `vref_ramp` deck by hand on the extracted netlist at sf, 0 C, with the device currents saved.

During the ramp the loop's currents are far too small to matter, and n1 and n2 follow vs through their capacitance. xm1 has to supply the charge that n2 needs against its capacitance to nodes that stand still, which are VSS and, once the kick has pinned it, VREF. At 1.98 V the kick pins VREF at 0.784 V by 80 us, 20 us before the ramp ends. At 1.62 V it gets there only as the ramp ends. So at 1.98 V xm1 ends the ramp with far more VSG than it has at rest:

| At 100 us, end of the ramp | vs - n1 | Rest value | xm1 current |
|---|---|---|---|
| Schematic, 1.98 V | 0.512 V | 0.463 V | 14.8 pA |
| Extracted, 1.62 V | 0.438 V | 0.454 V | |
| Extracted, 1.98 V | 0.596 V | 0.463 V | 222 pA |

xm1's rest current is 2.9 pA. When the ramp stops, xm1 charges n2 at up to 222 pA while n1 rises only on xm3's 50 pA or so. n2 passes n1 at 0.14 ms and shuts xm4 off, and n1 then carries n2 further up through xm4's gate-to-well capacitance (16 fF). Only xm2's 1.9 pA pulls n2 down, so n2 ends the kick 53 mV above its final value (1.530 V against 1.477 V), and n1 37 mV above. In the schematic n2 ends the kick within 3 mV.

After the release the loop returns with a time constant of about 0.26 ms. The current that charges or discharges n1 on the way is taken from or added to xm4's current into VREF. n1 falling from above therefore holds VREF up, 1.8 mV high at 0.8 ms and still 1.3 mV at 1.0 ms against a band of 1.89 mV, and VREF enters the band only at 0.784 ms. At 1.62 V n2 ends the kick 34 mV low instead. n1 then rises while VREF decays, draws current away from VREF, and speeds its decay.

Removing extracted couplings one at a time showed that n2's coupling to VSS sets its state at 1.98 V, but that 1.62 V needs part of it. The couplings to vs and n1 help, so routing n2 away from them would have moved the fault to 1.62 V:

| Extracted netlist, changed by hand | 1.62 V | 1.98 V | n2 at the release, 1.62 / 1.98 V |
|---|---|---|---|
| As extracted | 0.675 ms | 0.784 ms | -34 / +53 mV |
| n2 to VSS removed (4.9 fF) | 1.049 ms | 0.771 ms | +117 / +15 mV |
| n2 to vs removed (2.7 fF) | 0.711 ms | 1.207 ms | -11 / +147 mV |
| Every coupling of n2 removed | 1.058 ms | 0.679 ms | +77 / -14 mV |
| VREF to VSS removed (42.4 fF) | 0.873 ms | 0.634 ms | -34 / +53 mV |
| 15 fF added from n1 to n2 | 0.684 ms | 0.697 ms | -43 / +4 mV |
| 10 fF from n1 to n2 and 2 fF from n2 to vs added | 0.714 ms | 0.693 ms | -32 / -5 mV |

A loop that has fully settled does not help either. With KICK held to 1.6 ms, VREF settles 0.354 ms (1.62 V) and 0.327 ms (1.98 V) after the release, which would put the start-up near 0.73 ms. The best state at the release leaves n2 a few tens of millivolts below its final value, so that n1 rises during the decay without undershooting by the end of it.

## Plates on n2 (attempt 1)
We added metal plates over the substrate left of xm1 and above the zero-VGS row: met1 on n1 joined to the n1 rail, met2 on n2 fed from xm1's drain, and met3 on n1 over the lower part and on vs over the upper part. The extraction gives 9.2 fF more from n2 to n1 and 2.4 fF more from n2 to vs. The coupling to n1 makes any charge that xm1 puts on n2 lift n1 as well, which closes xm1 before n2 passes its final value. The coupling to vs carries part of n2's ramp, so xm1 ends the ramp with less VSG. A coupling to n1 alone was rejected, because at 1.62 V it left VREF 1.72 mV below its final value at 0.9 ms, 0.17 mV inside the band (15 fF row above). With the vs plate the undershoot is 1.34 mV.

The plates also add 2.2 fF from n1 to VSS and 0.6 fF from n2 to VSS. The wiring capacitance grows from 130.9 to 148.4 fF, and the block keeps its outline. DC figures do not move, since the plates carry no current.

| `vref_ramp` at sf, 0 C, extracted | Before | Attempt 1 |
|---|---|---|
| `t_vref_ms`, 1.62 V | 0.675 ms | 0.694 ms |
| `t_vref_ms`, 1.8 V | 0.724 ms | 0.666 ms |
| `t_vref_ms`, 1.98 V | 0.784 ms | 0.699 ms |
| n2 at the release, 1.62 / 1.98 V (by hand) | -34 / +53 mV | -39 / +3 mV |
| `t_vref_wake_ms`, 1.62 V | 0.661 ms | 0.695 ms |
| `t_vref_wake_ms`, 1.98 V | 0.599 ms | 0.626 ms |

The start-up at 1.98 V is now within 1% of that at 1.62 V, and the attempt was kept. It costs 0.019 ms at 1.62 V, the corner that CI runs, out of a margin of 0.31 ms. The wake from power-down, which has no row, is 0.03 ms slower.

## Models configuration
Each bench ran without mismatch twice in a row, first with the reference as committed and then with the plates, both times with the other blocks as they stood (`signoff sim signoff/anistringdac.toml BENCH --corner C --samples 0`, extracted reference, bias, core, digitizer and outbuf).

| Bench figure | Corner | Before | After |
|---|---|---|---|
| `vref_ramp.t_vref_ms` (row vref_startup, at most 1.0 ms) | tt | 0.3947 ms | 0.3947 ms |
| | ss_cold | 0.4683 ms | 0.4706 ms |
| | ff_hot | 0.3940 ms | 0.3940 ms |
| | fs_hot | 0.3940 ms | 0.3940 ms |
| | sf_cold | 0.6752 ms | 0.6943 ms |
| | sf_cold at 1.98 V | 0.7842 ms | 0.6992 ms |
| | ss_cold at 1.98 V | 0.4778 ms | 0.4697 ms |
| `vref_ramp.vref_v` | every corner | 0.4825 to 0.7000 V | the same |
| `vref_tc.vref_tc_ppm` | tt, ss_cold, ff_hot, fs_hot, sf_cold | 87.66, 100.22, 162.39, 159.80, 110.83 ppm/C | the same |
| `tc.tc_ppm` (rows tc_fullscale, tc_margin) | fs_hot at 1.62, 1.8, 1.98 V | 163.54, 161.59, 159.88 ppm/C | the same |
| | sf_cold at 1.62, 1.8, 1.98 V | 111.76, 110.86, 110.95 ppm/C | the same |
| `linereg.lr_pct_per_v` (rows line_reg, line_reg_margin) | ff_hot | 0.4427 %/V | 0.4427 %/V |
| | sf_cold | 0.3354 %/V | 0.3354 %/V |
| `pd_wake.t_wake_ms` | sf_cold | 0.5442 ms | 0.5609 ms |
| `pd_wake.out_shift_uv` | sf_cold | -171.5 uV | +136.1 uV |

In `pd_wake`, OUT before PD now reads 0.14 mV below its final value instead of 0.17 mV above it, because at 1.62 V VREF now approaches its final value from below after its decay. `signoff run signoff/vref_5t.toml` ends SIGNOFF PASS with the plates.
