outbuf closed-loop DC follower

* SUPPLY
vdd vdd 0 {vdd}
viq vdd vdd_dut 0

* CONTROL PINS
vtrim_hi trim_hi 0 {vdd}
vtrim_lo trim_lo 0 0
xb4 trim_hi 0 0 vdd vdd trim4 sky130_fd_sc_hd__buf_1
xb3 trim_lo 0 0 vdd vdd trim3 sky130_fd_sc_hd__buf_1
xb2 trim_lo 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_1
xb1 trim_lo 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_1
xb0 trim_lo 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_1
xbc trim_lo 0 0 vdd vdd cal sky130_fd_sc_hd__buf_1

* bias_gen stand-in, a 250 nA sink on IBN
ibn ibn 0 250n

* SOURCES
* tap impedance of the string and tree, about 100 kohm
vtap tap_src 0 0.45
xrtap tap_src tap 0 sky130_fd_pr__res_high_po w=0.35 l=100
vmid mid_src 0 0.45
xrmid mid_src mid 0 sky130_fd_pr__res_high_po w=0.35 l=100

* DUT
xdut vdd_dut 0 tap mid out out ibn trim4 trim3 trim2 trim1 trim0 cal 0 outbuf
cload out 0 10p

.control
op
let off_mv = 1000*(v(out) - v(tap_src))
let err_450_mv = off_mv
let iq_ua = 1e6*i(viq)
print off_mv iq_ua

alter vtap dc = 0.028
op
let err_28_mv = 1000*(v(out) - v(tap_src))
let pair_vsd_28_mv = 1000*min(v(xdut.tail) - v(xdut.x), v(xdut.tail) - v(xdut.d))
let x_28_v = v(xdut.x)
print err_28_mv pair_vsd_28_mv x_28_v

alter vtap dc = 0.87
op
let err_870_mv = 1000*(v(out) - v(tap_src))
let tail_vsd_870_mv = 1000*(v(vdd) - v(xdut.tail))
print err_870_mv tail_vsd_870_mv
.endc
.end
