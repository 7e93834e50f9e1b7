outbuf trim step and comparator mode

* SUPPLY
vdd vdd 0 {vdd}

* CONTROL PINS
* Each trim pin mixes two codes, a while sel is high and b while it is low, so one
* transient can step between the two codes found near balance.
vsel sel 0 pwl(0 0 32u 0 32.005u {vdd} 62u {vdd} 62.005u 0)
va4 a4 0 0
va3 a3 0 0
va2 a2 0 0
va1 a1 0 0
va0 a0 0 0
vb4 b4 0 1
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0
bm4 m4 0 v = v(sel)*v(a4) + ({vdd} - v(sel))*v(b4)
bm3 m3 0 v = v(sel)*v(a3) + ({vdd} - v(sel))*v(b3)
bm2 m2 0 v = v(sel)*v(a2) + ({vdd} - v(sel))*v(b2)
bm1 m1 0 v = v(sel)*v(a1) + ({vdd} - v(sel))*v(b1)
bm0 m0 0 v = v(sel)*v(a0) + ({vdd} - v(sel))*v(b0)
xb4 m4 0 0 vdd vdd trim4 sky130_fd_sc_hd__buf_1
xb3 m3 0 0 vdd vdd trim3 sky130_fd_sc_hd__buf_1
xb2 m2 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_1
xb1 m1 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_1
xb0 m0 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_1
* CAL rises at 2 us once calon is 1, and is held high for an op by caldc
vcalpwl calpwl 0 pwl(0 0 2u 0 2.005u {vdd})
vcalon calon 0 0
vcaldc caldc 0 0
bcal calmix 0 v = v(calpwl)*v(calon) + {vdd}*v(caldc)
xbc calmix 0 0 vdd vdd cal sky130_fd_sc_hd__buf_1

* bias_gen stand-in, a 250 nA sink on IBN
ibn ibn 0 250n

* SOURCES
* tap and mid impedance of the string and tree, about 115 kohm each
vtap tap_src 0 0.45
xrtap tap_src tap 0 sky130_fd_pr__res_high_po w=0.35 l=125
vmid mid_src 0 0.45
xrmid mid_src mid 0 sky130_fd_pr__res_high_po w=0.35 l=125

* DUT
xdut vdd 0 tap mid out out ibn trim4 trim3 trim2 trim1 trim0 cal 0 outbuf
cload out 0 10p

.control
* CLOSED-LOOP OFFSET AGAINST CODE
* Each op opens a new plot, so results are carried in variables.
op
let offset = 1000*(v(out) - v(tap_src))
set off16 = $&offset
alter vb4 dc = 0
op
let offset = 1000*(v(out) - v(tap_src))
set off0 = $&offset
alter vb3 dc = 1
alter vb2 dc = 1
alter vb1 dc = 1
alter vb0 dc = 1
op
let offset = 1000*(v(out) - v(tap_src))
set off15 = $&offset
alter vb4 dc = 1
op
let offset = 1000*(v(out) - v(tap_src))
set off31 = $&offset
let trim_step_mv = ($off0 - $off31)/31
let carry_step_mv = $off15 - $off16
set step = $&trim_step_mv

* BALANCE CODE
* In calibration the comparator sees the offset plus half a step, so the
* last code that reads high is the one the search keeps.
let kbal = floor(($off0 + trim_step_mv/2)/trim_step_mv)
if kbal < 0
  let kbal = 0
end
if kbal > 30
  let kbal = 30
end
let code_keep = kbal
let code_next = kbal + 1
set keep = $&code_keep
set next = $&code_next
print carry_step_mv code_next
* CAL-MODE LEVELS EITHER SIDE OF BALANCE
alter vcaldc dc = 1
let bit = 0
let i = 0
while i < 5
  let bit = floor($keep/(2^i)) - 2*floor($keep/(2^(i+1)))
  alter vb$&i dc = $&bit
  let i = i + 1
end
op
let out_keep_v = v(out)
set outkeep = $&out_keep_v
let i = 0
while i < 5
  let bit = floor($next/(2^i)) - 2*floor($next/(2^(i+1)))
  alter vb$&i dc = $&bit
  let i = i + 1
end
op
let out_next_v = v(out)
set outnext = $&out_next_v
alter vcaldc dc = 0
op
let off_next_mv = 1000*(v(out) - v(tap_src))
set offnext = $&off_next_mv

* DECISION TIME
* CAL rises at 2 us with code keep + 2 (OUT falls to its clamp), code keep - 1
* follows at 32 us (OUT rises) and keep + 2 again at 62 us (OUT falls). Each
* sits at least one step from balance.
let code_up = $keep - 1
let code_down = $keep + 2
if code_up < 0
  let code_up = 0
end
if code_down > 31
  let code_down = 31
end
let i = 0
while i < 5
  let bit = floor(code_up/(2^i)) - 2*floor(code_up/(2^(i+1)))
  alter va$&i dc = $&bit
  let bit = floor(code_down/(2^i)) - 2*floor(code_down/(2^(i+1)))
  alter vb$&i dc = $&bit
  let i = i + 1
end
alter vcalon dc = 1
tran 20n 92u
let vhalf = v(vdd)[0]/2
meas tran t_cross_up when v(out)=vhalf rise=1 from=32u
meas tran t_cross_down when v(out)=vhalf fall=1 from=62u
let t_rise_us = 1e6*(t_cross_up - 32u)
let t_fall_us = 1e6*(t_cross_down - 62u)
let t_decide_us = max(t_rise_us, t_fall_us)
let trim_step_mv = $step
let off_0_mv = $off0
let off_31_mv = $off31
let off_keep_mv = $offnext + $step
let off_next_mv = $offnext
let out_keep_v = $outkeep
let out_next_v = $outnext
let code_keep = $keep
print trim_step_mv off_0_mv off_31_mv code_keep off_keep_mv off_next_mv out_keep_v out_next_v t_rise_us t_fall_us t_decide_us
.endc
.end
