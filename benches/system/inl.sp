anistringdac endpoint INL over codes 8 to 247, trim at 10000
.include ../../ip/anistringdac.sp
.include code_buffers.inc

vdd vdd 0 {vdd}

* CODE STAIRCASE
* A binary count from code 8, each source edge 100 ns long and 0.2 us past a multiple of the hold.
* Codes 8 to 15 are held 12 us, because the output settles slowly while it sits a few tens of
* millivolts above ground, and the later codes 4 us, so that a 4 us grid reads every code at the end
* of its hold. 100 ns edges let the step restart near 10 ns after each edge rather than below 1 ns.
* Bits 0 to 2 count through the slow codes on a PWL source and then on a pulse source in series.
vc0 c0_src c0_main pwl(0 0 12.2u 0 12.3u {vdd} 24.2u {vdd} 24.3u 0 36.2u 0 36.3u {vdd} 48.2u {vdd}
+ 48.3u 0 60.2u 0 60.3u {vdd} 72.2u {vdd} 72.3u 0 84.2u 0 84.3u {vdd} 96.2u {vdd} 96.3u 0)
vc0m c0_main 0 pulse(0 {vdd} 100.2u 100n 100n 3.9u 8u)
vc1 c1_src c1_main pwl(0 0 24.2u 0 24.3u {vdd} 48.2u {vdd} 48.3u 0 72.2u 0 72.3u {vdd} 96.2u {vdd} 96.3u 0)
vc1m c1_main 0 pulse(0 {vdd} 104.2u 100n 100n 7.9u 16u)
vc2 c2_src c2_main pwl(0 0 48.2u 0 48.3u {vdd} 96.2u {vdd} 96.3u 0)
vc2m c2_main 0 pulse(0 {vdd} 112.2u 100n 100n 15.9u 32u)
vc3 c3_src 0 pulse({vdd} 0 96.2u 100n 100n 31.9u 64u)
vc4 c4_src 0 pulse(0 {vdd} 96.2u 100n 100n 63.9u 128u)
vc5 c5_src 0 pulse(0 {vdd} 160.2u 100n 100n 127.9u 256u)
vc6 c6_src 0 pulse(0 {vdd} 288.2u 100n 100n 255.9u 512u)
vc7 c7_src 0 pulse(0 {vdd} 544.2u 100n 100n 511.9u 1024u)
xcode c7_src c6_src c5_src c4_src c3_src c2_src c1_src c0_src code7 code6 code5 code4 code3 code2 code1 code0 vdd
+ code_drivers
.include fixed_levels.inc

* DAC
* The loop ports of the top level are brought out, with a 0 V probe between OUT and the output
* buffer's FB so that the loop gain at code 8 can be read.
xdut vdd 0 code7 code6 code5 code4 code3 code2 code1 code0 out fb vtop vtop high low low low low low low low dig low
+ anistringdac_loops
vprobe fb out dc 0 ac 0
cload out 0 10p
cdig dig 0 2f

* The default GMIN across the tree's junctions bends the taps by about 0.01 LSB, so it is lowered.
* TRTOL at 50 takes truncation error out of the step control, so the step doubles back to the 0.5 us
* maximum after each edge and that maximum sets how closely the held codes settle. The operating
* points at the end check it.
.option klu gmin=1e-15 trtol=50

.control
save v(out) v(vtop) v(xdut.xout.tail) v(xdut.xout.x) v(xdut.xout.d) v(fb) v(vdd)
tran 4u 1024u 0 0.5u
meas tran vdd_v find v(vdd) at=1u
set vdd_level = "$&vdd_v"

* headroom at both ends, and VTOP at code 127
meas tran tail_8 find v(xdut.xout.tail) at=11.9u
meas tran x_8 find v(xdut.xout.x) at=11.9u
meas tran d_8 find v(xdut.xout.d) at=11.9u
meas tran tail_247 find v(xdut.xout.tail) at=1023.9u
meas tran vtop_v find v(vtop) at=543.9u
let pair_vsd_v = tail_8 - x_8
if d_8 > x_8
  let pair_vsd_v = tail_8 - d_8
end
let tail_vsd_v = vdd_v - tail_247
print pair_vsd_v tail_vsd_v vtop_v
print pair_vsd_v > pair.txt

* one sample a code, at the end of its hold: grid index 3 (k + 1) for codes 8 to 15, k + 17 above
linearize v(out)
let stair = v(out)
let out_code = vector(240)
let code = vector(240) + 8
let k = 0
while k < 240
  let index = k + 17
  if k < 8
    let index = 3 * (k + 1)
  end
  let out_code[k] = stair[index]
  let k = k + 1
end
setscale code
wrdata inl.txt out_code
let stair9_v = out_code[1]
let stair128_v = out_code[120]
set stair9 = "$&stair9_v"
set stair128 = "$&stair128_v"

* the staircase against operating points at code 128, after the step of every bit, and at code 9
alter vc7 dc = $vdd_level
alter vc3 dc = 0
op
let stair_err128_uv = (v(out) - $stair128) * 1e6
print stair_err128_uv
alter vc7 dc = 0
alter vc3 dc = $vdd_level
alter vc0 dc = $vdd_level
op
let stair_err9_uv = (v(out) - $stair9) * 1e6
print stair_err9_uv

* loop gain at code 8
alter vc0 dc = 0
alter vprobe ac = 1
ac dec 5 1 10
let loop_gain_8 = mag(-v(out)[0] / v(fb)[0])
print loop_gain_8
.endc
.end
