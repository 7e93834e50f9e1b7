dac_core testbench: tap voltages, mid-tap impedance, tree leakage and settling

* VTOP stands in for refbuf at the top of its process span, where the tree conducts worst and leaks most.
.param vtop=1.04 code=0 edge=5n tstep=1u
.options reltol=1e-6 vntol=1n gmin=1e-15

* SUPPLIES
vsupply VDD 0 {vdd}
vtop_src VTOP 0 {vtop}

* CODE PINS
* DC levels for the operating points. In the transient, code 127 steps to 128 at tstep, the slowest
* step found, because every level switches and the tap impedance is highest.
vc7 c7_src 0 dc {vdd*(floor(code/128)-2*floor(code/256))} pwl(0 0 {tstep} 0 {tstep+edge} {vdd})
vc6 c6_src 0 dc {vdd*(floor(code/64)-2*floor(code/128))} pwl(0 {vdd} {tstep} {vdd} {tstep+edge} 0)
vc5 c5_src 0 dc {vdd*(floor(code/32)-2*floor(code/64))} pwl(0 {vdd} {tstep} {vdd} {tstep+edge} 0)
vc4 c4_src 0 dc {vdd*(floor(code/16)-2*floor(code/32))} pwl(0 {vdd} {tstep} {vdd} {tstep+edge} 0)
vc3 c3_src 0 dc {vdd*(floor(code/8)-2*floor(code/16))} pwl(0 {vdd} {tstep} {vdd} {tstep+edge} 0)
vc2 c2_src 0 dc {vdd*(floor(code/4)-2*floor(code/8))} pwl(0 {vdd} {tstep} {vdd} {tstep+edge} 0)
vc1 c1_src 0 dc {vdd*(floor(code/2)-2*floor(code/4))} pwl(0 {vdd} {tstep} {vdd} {tstep+edge} 0)
vc0 c0_src 0 dc {vdd*(code-2*floor(code/2))} pwl(0 {vdd} {tstep} {vdd} {tstep+edge} 0)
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
xdut VDD 0 VTOP code7 code6 code5 code4 code3 code2 code1 code0 tap mid dac_core

* outbuf input and its wiring, estimated
cload tap 0 0.1p
imid 0 mid dc 0 ac 1

.control

* UNIT SPREAD
* Every node is kept for this first operating point. With mismatch on, the 256 units of one run give sigma.
op
let current = -i(vtop_src)
let unit_kohm = v(VTOP)/current/256/1000
let k = 0
let below = 0
let sum = 0
let squares = 0
while k < 256
  let k = k + 1
  set index = "$&k"
  if k = 128
    let above = v(mid)
  else
    if k = 256
      let above = v(VTOP)
    else
      let above = v(xdut.tap$index)
    end
  end
  let unit = (above - below)/current
  let sum = sum + unit
  let squares = squares + unit*unit
  let below = above
end
let mean = sum/256
let unit_sigma_pct = 100*sqrt(abs(squares/256 - mean*mean))/mean
print unit_kohm unit_sigma_pct
save v(tap) v(mid) v(VTOP) i(vtop_src)

* TAP VOLTAGES AND LEAKAGE
* The error is taken against the ideal tap, so read leak_lsb from a run without mismatch.
* The running worst lives in the const plot, which every later plot can read.
setplot const
let leak = 0
set suffix = _v
foreach c 0 1 8 64 127 128 191 247 254 255
  alterparam code=$c
  reset
  op
  let lsb = v(VTOP)/256
  let vt = v(tap)
  let error = abs(v(tap) - $c*lsb)/lsb
  if error > leak
    let leak = error
  end
  echo "tap$c$suffix = $&vt"
end
let vtop_v = v(VTOP)
let leak_lsb = leak
print vtop_v leak_lsb

* MID-TAP IMPEDANCE
alterparam code=128
reset
ac lin 1 1 1
let mid_kohm = mag(v(mid))/1000
print mid_kohm

* SETTLING, CODE 127 TO 128
tran 1n 3u
let lsb = v(VTOP)[0]/256
let final = v(tap)[length(v(tap))-1]
let error = abs(v(tap) - final)/lsb
meas tran t_last when error=0.5 cross=last
let settle_ns = (t_last - 1u)*1e9
let final_lsb = (final - 128*lsb)/lsb
print settle_ns final_lsb
.endc
.end
