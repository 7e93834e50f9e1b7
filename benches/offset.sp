anistringdac output buffer offset at mid code, before and after calibration

* SUPPLY, CLOCK AND RESET
.param tramp=100u trst=150u tclk=30.517578u edge=5n
vsupply vdd_src 0 pwl(0 0 {tramp} {vdd})
rsupply vdd_src vdd 2
vclk clk_src 0 pulse(0 {vdd} 5u {edge} {edge} {tclk/2-edge} {tclk})
vrst rst_src 0 pwl(0 0 {trst} 0 {trst+edge} {vdd})
rclk clk_src clk_in 1k
rrst rst_src rst_in 1k
xbclk clk_in 0 0 vdd vdd clk sky130_fd_sc_hd__buf_1
xbrst rst_in 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_1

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

* CALIBRATION LOGIC
aadc [clk rst_n dig] [clk_d rst_d dig_d] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p
actl [clk_d rst_d dig_d] [trim4_d trim3_d trim2_d trim1_d trim0_d cal_d dig_en_d kick_d ready_d] logic
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cal_ctrl.vvp"] delay=100p
adac [trim4_d trim3_d trim2_d trim1_d trim0_d cal_d dig_en_d kick_d ready_d] [trim4_l trim3_l trim2_l trim1_l trim0_l cal_l dig_en_l kick_l ready_l] from_logic
.model from_logic dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise={edge} t_fall={edge}
xbt4 trim4_l 0 0 vdd vdd trim4 sky130_fd_sc_hd__buf_1
xbt3 trim3_l 0 0 vdd vdd trim3 sky130_fd_sc_hd__buf_1
xbt2 trim2_l 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_1
xbt1 trim1_l 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_1
xbt0 trim0_l 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_1
xbcal cal_l 0 0 vdd vdd cal sky130_fd_sc_hd__buf_1
xben dig_en_l 0 0 vdd vdd dig_en sky130_fd_sc_hd__buf_1
xbkick kick_l 0 0 vdd vdd kick sky130_fd_sc_hd__buf_1
xbready ready_l 0 0 vdd vdd ready sky130_fd_sc_hd__buf_1
cready ready 0 5f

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
