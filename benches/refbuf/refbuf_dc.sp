refbuf testbench: VTOP, currents and DC loop gain with dac_core as its load

* VREF stands in for vref_5t (0.43 V at ss, 0.57 V at ff: override vref) behind an estimated output impedance.
* IBN stands in for the 250 nA sink of bias_gen.
.param vref=0.5 code=255
.options reltol=1e-6 vntol=1n

* SUPPLIES AND BIAS
vsupply VDD 0 {vdd}
vsense VDD vdd_refbuf 0
vref_src vref_in 0 {vref}
rvref vref_in vref 1meg
ibias ibn 0 250n

* CODE PINS
vc7 c7_src 0 {vdd*(floor(code/128)-2*floor(code/256))}
vc6 c6_src 0 {vdd*(floor(code/64)-2*floor(code/128))}
vc5 c5_src 0 {vdd*(floor(code/32)-2*floor(code/64))}
vc4 c4_src 0 {vdd*(floor(code/16)-2*floor(code/32))}
vc3 c3_src 0 {vdd*(floor(code/8)-2*floor(code/16))}
vc2 c2_src 0 {vdd*(floor(code/4)-2*floor(code/8))}
vc1 c1_src 0 {vdd*(floor(code/2)-2*floor(code/4))}
vc0 c0_src 0 {vdd*(code-2*floor(code/2))}
rc7 c7_src c7_in 1k
rc6 c6_src c6_in 1k
rc5 c5_src c5_in 1k
rc4 c4_src c4_in 1k
rc3 c3_src c3_in 1k
rc2 c2_src c2_in 1k
rc1 c1_src c1_in 1k
rc0 c0_src c0_in 1k
xbc7 c7_in 0 0 VDD VDD code7 sky130_fd_sc_hd__buf_1
xbc6 c6_in 0 0 VDD VDD code6 sky130_fd_sc_hd__buf_1
xbc5 c5_in 0 0 VDD VDD code5 sky130_fd_sc_hd__buf_1
xbc4 c4_in 0 0 VDD VDD code4 sky130_fd_sc_hd__buf_1
xbc3 c3_in 0 0 VDD VDD code3 sky130_fd_sc_hd__buf_1
xbc2 c2_in 0 0 VDD VDD code2 sky130_fd_sc_hd__buf_1
xbc1 c1_in 0 0 VDD VDD code1 sky130_fd_sc_hd__buf_1
xbc0 c0_in 0 0 VDD VDD code0 sky130_fd_sc_hd__buf_1

* DEVICE UNDER TEST
* The 0 V probe closes the loop from VTOP to FB, as the top level does, and carries the AC stimulus.
xdut vdd_refbuf 0 vref ibn out fb 0 refbuf
vload out vtop 0
vprobe fb vtop dc 0 ac 0
iinject 0 vtop dc 0 ac 0
xcore VDD 0 vtop code7 code6 code5 code4 code3 code2 code1 code0 tap mid dac_core
cw_vtop vtop 0 60f
cw_tap tap 0 20f
cw_mid mid 0 30f

.control
save v(vtop) v(fb) v(ibn) i(vsense) i(vload) i(vprobe) v(vdd_refbuf) v(xdut.tail) v(xdut.d1) v(xdut.d2) v(xdut.o1)

* OPERATING POINT
op
let vtop_v = v(vtop)
let iq_ua = (i(vsense) - i(vload))*1e6
let idiv_ua = -i(vprobe)*1e6
let istring_ua = (i(vload) + i(vprobe))*1e6
let vibn_v = v(ibn)
print vtop_v iq_ua idiv_ua istring_ua vibn_v

* HEADROOM
let pair_vsd_v = v(xdut.tail) - max(v(xdut.d1), v(xdut.d2))
let tail_vsd_v = v(vdd_refbuf) - v(xdut.tail)
let mirror_vsd_v = v(vdd_refbuf) - v(xdut.o1)
print pair_vsd_v tail_vsd_v mirror_vsd_v

* LOOP GAIN AT 1 HZ
* Middlebrook's voltage and current injections through the same probe give the exact loop gain.
* The first sweep's result is read back as ac1.tv, so keep the analyses in this order.
alter @vprobe[acmag] = 1
ac lin 1 1 1
let tv = -v(vtop)/v(fb)
alter @vprobe[acmag] = 0
alter @iinject[acmag] = 1
ac lin 1 1 1
let forward = -i(vprobe)
let ti = (1 - forward)/forward
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let loop_db = db(loop)
print loop_db
.endc
.end
