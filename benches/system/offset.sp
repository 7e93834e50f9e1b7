anistringdac output buffer offset at mid code, before and after calibration

.include supply_clock_reset.inc
xclock clk_src rst_src clk rst_n vdd clock_drivers
vpd pd 0 0

* REFERENCE, BIAS AND MID TAP
* Two res_high_po halves of the string's 450 kohm put MID at the corner's own mid tap,
* behind the string's own tap impedance.
xref vdd 0 vref kick ibn_kick 0 vref_5t
xbias vdd 0 ibn_ref ibn_out ibn_kick 0 bias_gen
xrefbuf vdd 0 vref ibn_ref vtop vtop 0 refbuf
xtop vtop mid 0 sky130_fd_pr__res_high_po w=2.85 l=1973.6
xbottom mid 0 0 sky130_fd_pr__res_high_po w=2.85 l=1973.6
cw_vref vref 0 10f
cw_vtop vtop 0 60f
cw_mid mid 0 30f

* OUTPUT BUFFER AND DIGITIZER
xout vdd 0 mid mid out out ibn_out trim4 trim3 trim2 trim1 trim0 cal_o 0 outbuf
xdig vdd 0 out dig_en_o dig 0 digitizer
cload out 0 10p
cw_dig dig 0 2f

.include cal_logic.inc

* DECISION PROBE
* After the calibrated offset is read, a current into the first stage's diode node moves the
* buffer's offset as the trim units do. A 4 nA step with the loop closed gives its weight in mV.
* Then CAL and DIG_EN are held high with TRIM kept, and the current ramps up and down over
* +-24 nA: the ramp lags by about 7 nA, and the comparator changes at -9.1 to +0.7 nA in 20
* runs each at ss_cold and ff_hot.
* Until 1.26 ms the current is zero and CAL and DIG_EN follow the logic. PROBE_NA is the current
* in nA, which the measures below read.
vprobe_na probe_na 0 pwl(0 0 1.26m 0 1.261m 4 1.30m 4 1.301m -24 1.32m -24 1.52m 24 1.72m -24)
bprobe 0 xout.d i = 1n * v(probe_na)
vforce force 0 pwl(0 0 1.30m 0 {1.30m+edge} {vdd})
bcal cal_o 0 v = max(v(cal), v(force))
bdig_en dig_en_o 0 v = max(v(dig_en), v(force))

.option klu

.control
save v(vdd) v(out) v(mid) v(cal) v(ready) v(dig) v(probe_na) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
tran 1u 1.72m
let last = length(time) - 1
let half = v(vdd)[last] / 2
let b4 = v(trim4)[last] gt half
let b3 = v(trim3)[last] gt half
let b2 = v(trim2)[last] gt half
let b1 = v(trim1)[last] gt half
let b0 = v(trim0)[last] gt half
let trim = 16 * b4 + 8 * b3 + 4 * b2 + 2 * b1 + b0

* raw offset late in WAIT, with TRIM at 10000 and the loop closed; calibrated offset after READY
let offset = v(out) - v(mid)
meas tran raw avg offset from=400u to=430u
meas tran calibrated avg offset from=1.22m to=1.26m
meas tran t_cal when v(cal)=$&half rise=1
meas tran t_ready when v(ready)=$&half rise=1
let raw_mv = raw * 1e3
let cal_mv = calibrated * 1e3
let t_ready_ms = t_ready * 1e3

* decision level: the closed-loop offset at which the comparator changes its decision at the
* final TRIM, that is the calibrated offset plus the probe's weight times the mean of the currents
* at which DIG rises and falls. The mean removes the ramp's lag, half their difference, to first
* order: at tt, the mean current held still leaves OUT 0.08 V above the digitizer's trip, which
* is about 0.02 mV at the input.
meas tran stepped avg offset from=1.29m to=1.30m
meas tran step_na avg v(probe_na) from=1.29m to=1.30m
let mv_per_na = (stepped - calibrated) * 1e3 / step_na
meas tran i_up_na find v(probe_na) when v(dig)=$&half td=1.32m rise=1
meas tran i_down_na find v(probe_na) when v(dig)=$&half td=1.52m fall=1
let decision_mv = cal_mv + mv_per_na * (i_up_na + i_down_na) / 2
let decision_lag_mv = mv_per_na * (i_up_na - i_down_na) / 2
print trim raw_mv cal_mv t_cal t_ready_ms mv_per_na decision_mv decision_lag_mv
.endc
.end
