anistringdac model parameters, string taps and the tree's own error
.include static_pins.inc

vdd vdd 0 {vdd}
vcode code 0 8

* REFERENCE, BUFFER AND CORE
xref vdd 0 vref low ibn_kick 0 vref_5t
xbias vdd 0 ibn_ref ibn_out ibn_kick 0 bias_gen
xrefbuf vdd 0 vref ibn_ref vtop vtop 0 refbuf
xcore vdd 0 vtop code7 code6 code5 code4 code3 code2 code1 code0 tap mid dac_core
cw_vref vref 0 10f
cw_vtop vtop 0 60f

* The output buffer's pair as the load on TAP and the calibration switches' junctions on MID
xload 0 tap tail vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=4 nf=16 ad=18.6 as=18.6 pd=137 ps=137
itail vdd tail 0.5u
cmid mid 0 50f

.option klu gmin=1e-15

.control
op
let vtop_v = v(vtop)
print vtop_v
let tree_err_8 = v(tap) - v(xcore.tap8)
print tree_err_8
* The mid tap is the core's MID port.
let taps = vector(255)
let tap_index = vector(255) + 1
let k = 1
while k < 256
  if k = 128
    let taps[k - 1] = v(mid)
  else
    let taps[k - 1] = v(xcore.tap$&k)
  end
  let k = k + 1
end
setscale tap_index
wrdata taps.txt taps

* TAP less its string tap at mid scale and the top, after code 8 above
alter vcode dc = 128
op
let tree_err_128 = v(tap) - v(mid)
print tree_err_128
alter vcode dc = 247
op
let tree_err_247 = v(tap) - v(xcore.tap247)
print tree_err_247
.endc
.end
