anistringdac output buffer offset at mid code, before and after calibration

.include supply_clock_reset.inc
xclock clk_src rst_src clk rst_n vdd clock_drivers

* REFERENCE, BIAS AND MID TAP
* Two res_high_po halves of the string's 450 kohm put MID at the corner's own mid tap,
* behind the string's own tap impedance.
xref vdd 0 vref kick ibn_kick vref_5t
xbias vdd 0 ibn_ref ibn_out ibn_kick bias_gen
xrefbuf vdd 0 vref ibn_ref vtop vtop refbuf
xtop vtop mid 0 sky130_fd_pr__res_high_po w=2.85 l=1973.6
xbottom mid 0 0 sky130_fd_pr__res_high_po w=2.85 l=1973.6
cw_vref vref 0 10f
cw_vtop vtop 0 60f
cw_mid mid 0 30f

* OUTPUT BUFFER AND DIGITIZER
xout vdd 0 mid mid out out ibn_out trim4 trim3 trim2 trim1 trim0 cal outbuf
xdig vdd 0 out dig_en dig digitizer
cload out 0 10p
cw_dig dig 0 2f

.include cal_logic.inc

.option klu

.control
save v(vdd) v(out) v(mid) v(cal) v(ready) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
tran 1u 1.26m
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
print trim raw_mv cal_mv t_cal t_ready_ms
.endc
.end
