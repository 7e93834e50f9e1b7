anistringdac endpoint INL over codes 8 to 247, trim at 10000
.include ../ip/anistringdac.sp
.include code_buffers.inc

vdd vdd 0 {vdd}
* CODE STAIRCASE
* A binary count from code 8, one code every 4 us with edges at 0.2 us past each multiple, so that
* a 4 us grid samples each code 3.8 us after it was set. A DC sweep of the same circuit needs gmin
* stepping at every code and takes minutes.
vc7 c7_src 0 pulse(0 {vdd} 480.2u 5n 5n 511.995u 1024u)
vc6 c6_src 0 pulse(0 {vdd} 224.2u 5n 5n 255.995u 512u)
vc5 c5_src 0 pulse(0 {vdd} 96.2u 5n 5n 127.995u 256u)
vc4 c4_src 0 pulse(0 {vdd} 32.2u 5n 5n 63.995u 128u)
vc3 c3_src 0 pulse({vdd} 0 32.2u 5n 5n 31.995u 64u)
vc2 c2_src 0 pulse(0 {vdd} 16.2u 5n 5n 15.995u 32u)
vc1 c1_src 0 pulse(0 {vdd} 8.2u 5n 5n 7.995u 16u)
vc0 c0_src 0 pulse(0 {vdd} 4.2u 5n 5n 3.995u 8u)

* DAC
* The loop ports of the top level are brought out, with a 0 V probe between OUT and the output
* buffer's FB so that the loop gain at code 8 can be read.
xdut vdd 0 code7 code6 code5 code4 code3 code2 code1 code0 out fb vtop vtop high low low low low low low low dig
+ anistringdac_loops
vprobe fb out dc 0 ac 0
cload out 0 10p
cdig dig 0 2f

* The default GMIN across the tree's junctions bends the taps by about 0.01 LSB, so it is lowered.
* A maximum step of 0.5 us keeps each sampled code within about 50 uV of its operating point.
.option klu gmin=1e-15

.control
save v(out) v(vtop) v(xdut.xout.tail) v(xdut.xout.x) v(xdut.xout.d) v(fb) v(vdd)
tran 4u 960u 0 0.5u

* headroom at both ends, from the staircase
meas tran tail_8 find v(xdut.xout.tail) at=3.9u
meas tran x_8 find v(xdut.xout.x) at=3.9u
meas tran d_8 find v(xdut.xout.d) at=3.9u
meas tran vdd_247 find v(vdd) at=959.9u
meas tran tail_247 find v(xdut.xout.tail) at=959.9u
let pair_vsd_v = tail_8 - x_8
if d_8 > x_8
  let pair_vsd_v = tail_8 - d_8
end
let tail_vsd_v = vdd_247 - tail_247
print pair_vsd_v tail_vsd_v

* one sample a code
linearize v(out) v(vtop)
let code_scale = floor(time / 4u + 0.5) + 7
setscale code_scale
wrdata inl.txt v(out)
let vtop_v = v(vtop)[120]
print vtop_v
let stair8_v = v(out)[1]
set stair8 = "$&stair8_v"

* the staircase against the operating point at code 8, and the loop gain there
op
let stair_err8_uv = (v(out) - $stair8) * 1e6
print stair_err8_uv
alter vprobe ac = 1
ac dec 5 1 10
let loop_gain_8 = mag(-v(out)[0] / v(fb)[0])
print loop_gain_8
.endc
.end
