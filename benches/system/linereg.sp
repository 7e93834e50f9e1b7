anistringdac full-scale line regulation, code 255, supply swept downward
.include ../../ip/anistringdac.sp
.include static_pins.inc

vdd vdd 0 {vdd}
vcode code 0 255
xdut vdd 0 code7 code6 code5 code4 code3 code2 code1 code0 out high low low low low low low low dig low anistringdac
cload out 0 10p
cdig dig 0 2f

.option klu

.control
save v(out)
dc vdd 1.98 1.0 -0.02
wrdata linereg.txt v(out)
.endc
.end
