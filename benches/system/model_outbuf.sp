anistringdac model parameters, output buffer transfer, offset and trim step

vdd vdd 0 {vdd}
xbias vdd 0 ibn_ref ibn_out ibn_kick 0 bias_gen
vsink_ref vdd ibn_ref 0
vsink_kick vdd ibn_kick 0

* FOLLOWER
* TAP's source sits behind about the string's mid-tap impedance; MID is held at the input.
vin in_src 0 0.45
xrin in_src tap 0 sky130_fd_pr__res_high_po w=0.35 l=125
emid mid 0 in_src 0 1
vtrim4 trim4 0 {vdd}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
vcal cal 0 0
xout vdd 0 tap mid out out ibn_out trim4 trim3 trim2 trim1 trim0 cal 0 outbuf
cload out 0 10p
cw_ibn ibn_out 0 20f

.option klu gmin=1e-15

.control
dc vin 0.005 1.15 0.005
wrdata follower.txt v(out)

* offsets at mid scale with TRIM at 10000, 00000 and 11111
* Each op opens a plot of its own, so the offsets are kept as variables.
alter vin dc = 0.45
op
let offset_v = v(out) - v(in_src)
let vdd_v = v(vdd)
set off16 = "$&offset_v"
set vdd_level = "$&vdd_v"
alter vtrim4 dc = 0
op
let offset_v = v(out) - v(in_src)
set off0 = "$&offset_v"
alter vtrim4 dc = $vdd_level
alter vtrim3 dc = $vdd_level
alter vtrim2 dc = $vdd_level
alter vtrim1 dc = $vdd_level
alter vtrim0 dc = $vdd_level
op
let offset_v = v(out) - v(in_src)
let raw_offset_mv = $off16 * 1e3
let trim_step_mv = ($off0 - offset_v) / 31 * 1e3
print raw_offset_mv
print trim_step_mv
.endc
.end
