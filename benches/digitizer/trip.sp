digitizer trip point and off current

* SUPPLY
vdd vdd 0 {vdd}
viq vdd vdd_dut 0

* CONTROL PINS
ven en_src 0 {vdd}
xben en_src 0 0 vdd vdd en sky130_fd_sc_hd__buf_1
vpd pd_src 0 0
xbpd pd_src 0 0 vdd vdd pd sky130_fd_sc_hd__buf_1

* INPUT
* OUT of the output buffer, stood in by a source behind its closed-loop output resistance
vin in_src 0 0
rin in_src in 1k

* DUT
xdut vdd_dut 0 in en dig pd digitizer
* cal_ctrl's input bridge and wire
cdig dig 0 20f

.control
* TRIP POINT
let vsup = @vdd[dc]
set vsup = $&vsup
dc vin 0 $vsup 1m
let vhalf = v(vdd)[0] / 2
meas dc vtrip_v when v(dig)=vhalf rise=1
let trip_err_v = vtrip_v - vhalf
let last = length(v(dig)) - 1
let dig_polarity = 2 * (v(dig)[last] gt v(dig)[0]) - 1
set trip = $&vtrip_v
set error = $&trip_err_v
set polarity = $&dig_polarity

* OFF AT THE TRIP
alter ven dc = 0
alter vin dc = $trip
op
let ioff_na = 1e9 * i(viq)
let vtrip_v = $trip
let trip_err_v = $error
let dig_polarity = $polarity
print vtrip_v trip_err_v dig_polarity ioff_na
.endc
.end
