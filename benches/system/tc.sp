anistringdac full-scale temperature coefficient, code 255, untrimmed
.include ../../ip/anistringdac.sp
.include static_pins.inc

vdd vdd 0 {vdd}
vcode code 0 255
xdut vdd 0 code7 code6 code5 code4 code3 code2 code1 code0 out high low low low low low low low dig low anistringdac
cload out 0 10p
cdig dig 0 2f

.option klu

.control
save v(out) v(xdut.vtop) v(xdut.xdac.vref)
dc temp 0 70 5
wrdata tc.txt v(out)
let vtop_v = v(xdut.vtop)[5]
let vref_v = v(xdut.xdac.vref)[5]
let out_v = v(out)[5]
print vtop_v vref_v out_v
.endc
.end
