digitizer trip point and currents

* SUPPLY
vdd vdd 0 {vdd}
viq vdd vdd_dut 0

* CONTROL PINS
ven en_src 0 {vdd}
xben en_src 0 0 vdd vdd en sky130_fd_sc_hd__buf_1

* DUT
vin in 0 0
vpd pd 0 0
xdut vdd_dut 0 in en dig pd digitizer
* adc_bridge input and wire
cdig dig 0 20f

.control
* TRIP POINT
let vsup = @vdd[dc]
set vsup = $&vsup
dc vin 0 $vsup 1m
let vhalf = v(vdd)[0]/2
meas dc vtrip_v when v(dig)=vhalf rise=1
let vtrip_err_v = vtrip_v - vhalf
let dig_low_in_v = v(dig)[0]
let last = length(v(dig)) - 1
let dig_high_in_v = v(dig)[last]
let dig_polarity = 2*(dig_high_in_v gt dig_low_in_v) - 1
set trip = $&vtrip_v
set lowin = $&dig_low_in_v
set highin = $&dig_high_in_v
set polarity = $&dig_polarity
let ion = 1e6*i(viq)
let ion_max_ua = vecmax(ion)

* ON CURRENT AT THE TRIP
alter vin dc = $trip
op
let ion_trip_ua = 1e6*i(viq)
set iontrip = $&ion_trip_ua

* OFF
alter ven dc = 0
alter vin dc = 0
op
let ioff_0 = 1e9*i(viq)
let dig_off_0 = v(dig)
set ioff0 = $&ioff_0
set digoff0 = $&dig_off_0
alter vin dc = $trip
op
let ioff_mid = 1e9*i(viq)
let dig_off_mid = v(dig)
set ioffmid = $&ioff_mid
set digoffmid = $&dig_off_mid
alter vin dc = $vsup
op
let ioff_na = max(max($ioff0, $ioffmid), 1e9*i(viq))
let dig_off_v = max(max($digoff0, $digoffmid), v(dig))
set ioff = $&ioff_na
set digoff = $&dig_off_v

* POWER-DOWN WITH EN HIGH
alter ven dc = $vsup
alter vpd dc = $vsup
alter vin dc = $trip
op
let ipd_na = 1e9*i(viq)
let dig_pd_v = v(dig)
let ioff_na = $ioff
let dig_off_v = $digoff
let vtrip_v = $trip
let ion_trip_ua = $iontrip
let dig_polarity = $polarity
let dig_low_in_v = $lowin
let dig_high_in_v = $highin
print vtrip_v ion_trip_ua ioff_na dig_off_v dig_polarity dig_low_in_v dig_high_in_v ipd_na dig_pd_v
.endc
.end
