outbuf loop gain into 10 pF at three inputs

* SUPPLY
vdd vdd 0 {vdd}

* CONTROL PINS
vhi hi 0 {vdd}
vlo lo 0 0
xb4 hi 0 0 vdd vdd trim4 sky130_fd_sc_hd__buf_1
xb3 lo 0 0 vdd vdd trim3 sky130_fd_sc_hd__buf_1
xb2 lo 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_1
xb1 lo 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_1
xb0 lo 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_1
xbc lo 0 0 vdd vdd cal sky130_fd_sc_hd__buf_1

* LOW INPUT, 28 MV
* bias_gen stand-in, a 250 nA sink on IBN
ibn1 ibn1 0 250n
vtap1 tap_src1 0 0.028
xrtap1 tap_src1 tap1 0 sky130_fd_pr__res_high_po w=0.35 l=125
xrmid1 mid_src mid1 0 sky130_fd_pr__res_high_po w=0.35 l=125
xdut1 vdd 0 tap1 mid1 out1 fb1 ibn1 trim4 trim3 trim2 trim1 trim0 cal outbuf
vprobe1 fb1 out1 dc 0 ac 1
cload1 out1 0 10p

* MID INPUT, 0.45 V
ibn2 ibn2 0 250n
vtap2 tap_src2 0 0.45
xrtap2 tap_src2 tap2 0 sky130_fd_pr__res_high_po w=0.35 l=125
xrmid2 mid_src mid2 0 sky130_fd_pr__res_high_po w=0.35 l=125
xdut2 vdd 0 tap2 mid2 out2 fb2 ibn2 trim4 trim3 trim2 trim1 trim0 cal outbuf
vprobe2 fb2 out2 dc 0 ac 1
cload2 out2 0 10p

* HIGH INPUT, 0.87 V
ibn3 ibn3 0 250n
vtap3 tap_src3 0 0.87
xrtap3 tap_src3 tap3 0 sky130_fd_pr__res_high_po w=0.35 l=125
xrmid3 mid_src mid3 0 sky130_fd_pr__res_high_po w=0.35 l=125
xdut3 vdd 0 tap3 mid3 out3 fb3 ibn3 trim4 trim3 trim2 trim1 trim0 cal outbuf
vprobe3 fb3 out3 dc 0 ac 1
cload3 out3 0 10p

vmid mid_src 0 0.45

.control
ac dec 20 0.1 100meg
let loop1 = -v(out1)/v(fb1)
let loop2 = -v(out2)/v(fb2)
let loop3 = -v(out3)/v(fb3)
let db1 = db(loop1)
let db2 = db(loop2)
let db3 = db(loop3)
let ph1 = 180/pi*cph(loop1)
let ph2 = 180/pi*cph(loop2)
let ph3 = 180/pi*cph(loop3)
meas ac ugf_28_hz when db1=0 fall=1
meas ac ugf_450_hz when db2=0 fall=1
meas ac ugf_870_hz when db3=0 fall=1
meas ac phase_28 find ph1 at=ugf_28_hz
meas ac phase_450 find ph2 at=ugf_450_hz
meas ac phase_870 find ph3 at=ugf_870_hz
let pm_28_deg = 180 + phase_28
let pm_450_deg = 180 + phase_450
let pm_870_deg = 180 + phase_870
let pm_deg = min(pm_28_deg, min(pm_450_deg, pm_870_deg))
let gain_28_db = db1[0]
let gain_450_db = db2[0]
let gain_870_db = db3[0]
let stage1_28 = db(v(xdut1.x)/v(fb1))
let stage1_450 = db(v(xdut2.x)/v(fb2))
let stage2_28 = db(v(out1)/v(xdut1.x))
let stage2_450 = db(v(out2)/v(xdut2.x))
let stage1_28_db = stage1_28[0]
let stage1_450_db = stage1_450[0]
let stage2_28_db = stage2_28[0]
let stage2_450_db = stage2_450[0]
print stage1_28_db stage1_450_db stage2_28_db stage2_450_db
print pm_deg pm_28_deg pm_450_deg pm_870_deg gain_28_db gain_450_db gain_870_db
.endc
.end
