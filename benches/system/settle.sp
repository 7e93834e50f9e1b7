anistringdac code step 16 to 240 and back into 10 pF
.include ../../ip/anistringdac.sp
.include static_pins.inc

vdd vdd 0 {vdd}
* The bench's code voltage steps with a 5 ns edge; the code pins follow through the kit buffers.
vcode code 0 dc 16 pwl(0 16 10u 16 10.005u 240 50u 240 50.005u 16)
xdut vdd 0 code7 code6 code5 code4 code3 code2 code1 code0 out high low low low low low low low dig low anistringdac
cload out 0 10p
cdig dig 0 2f

.option klu

.control
save v(out) v(xdut.vtop)

* final values from operating points at each code
alter vcode dc = 240
op
let high_v = v(out)
let lsb = v(xdut.vtop) / 256
let band = lsb / 2
set high = "$&high_v"
set band = "$&band"
print high_v
alter vcode dc = 16
op
let low_v = v(out)
set low = "$&low_v"
print low_v

tran 20n 90u
let rise_error = abs(v(out) - $high)
let fall_error = abs(v(out) - $low)
meas tran t_rise when rise_error=$band cross=last from=10u to=50u
meas tran t_fall when fall_error=$band cross=last from=50u to=90u
meas tran rise_end find rise_error at=49.99u
meas tran fall_end find fall_error at=89.99u
let t_settle_us = (t_rise - 10u) * 1e6
let t_settle_fall_us = (t_fall - 50u) * 1e6

* still outside the band at the end of a step counts as the whole step
if rise_end > $band
  let t_settle_us = 40
end
if fall_end > $band
  let t_settle_fall_us = 40
end
print t_settle_us t_settle_fall_us
.endc
.end
