anistringdac endpoint INL over codes 8 to 247, trim at 10000
.include static_pins.inc

vdd vdd 0 {vdd}
vcode code 0 8

* DAC
* The blocks as in the top level, with a 0 V probe between OUT and the output buffer's FB
* so that the loop gain at code 8 can be read.
xref vdd 0 vref low ibn_kick vref_5t
xbias vdd 0 ibn_ref ibn_out ibn_kick bias_gen
xrefbuf vdd 0 vref ibn_ref vtop vtop refbuf
xcore vdd 0 vtop code7 code6 code5 code4 code3 code2 code1 code0 tap mid dac_core
xout vdd 0 tap mid out fb ibn_out high low low low low low outbuf
xdig vdd 0 out low dig digitizer
vprobe fb out dc 0 ac 0
cw_vref vref 0 10f
cw_vtop vtop 0 60f
cw_tap tap 0 20f
cw_mid mid 0 30f
cw_out out 0 40f
cw_dig dig 0 10f
cload out 0 10p

.option klu

.control
save v(out) v(vtop) v(tap) v(xout.tail) v(xout.x) v(xout.d) v(fb)
dc vcode 8 247 1
wrdata inl.txt v(out)
let vtop_v = v(vtop)[0]
print vtop_v

* headroom at the ends
alter vcode dc = 8
op
let pair_vsd_v = v(xout.tail) - v(xout.x)
let pair_vsd_d = v(xout.tail) - v(xout.d)
if pair_vsd_d < pair_vsd_v
  let pair_vsd_v = pair_vsd_d
end
print pair_vsd_v
alter vprobe ac = 1
ac dec 5 1 10
let loop_gain_8 = mag(-v(out)[0] / v(fb)[0])
print loop_gain_8
alter vprobe ac = 0
alter vcode dc = 247
op
let tail_vsd_v = v(vdd) - v(xout.tail)
print tail_vsd_v
.endc
.end
