dac_core endpoint INL at TAP over codes 8 to 247, core alone
.include ../system/static_pins.inc

* VTOP at the top of its process span, where the tree leaks most, behind the reference buffer's
* closed-loop output resistance.
.param vtop=1.04
vdd vdd 0 {vdd}
vtop_src vtop_in 0 {vtop}
rtop vtop_in vtop 100
vcode code 0 dc 8

xdut vdd 0 vtop code7 code6 code5 code4 code3 code2 code1 code0 tap mid dac_core

* OUTPUT BUFFER INPUT
* One input device of the output buffer's pair, on its own tail current.
xload 0 tap tail vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=4 nf=16 ad=18.6 as=18.6 pd=137 ps=137
itail vdd tail 0.5u
cmid mid 0 50f

* The default GMIN across the tree's junctions bends the taps by about 0.01 LSB. At the default
* RELTOL, sweep points stopped up to 0.14 LSB short of their operating points. KLU is left out
* because it sent most sweep points into gmin stepping.
.option gmin=1e-15 reltol=1e-5 vntol=1n itl2=400

.control
save v(tap) v(vtop)
dc vcode 8 247 1
wrdata core_inl.txt v(tap)
setplot const
let sweep = dc1.v(tap)

* the sweep against operating points at a low code, mid scale and the top code
let worst = 0
foreach code 8 127 128 247
  alter vcode dc = $code
  op
  let error = abs(v(tap) - sweep[$code - 8])
  if error > worst
    let worst = error
  end
end
let sweep_err_uv = worst * 1e6
print sweep_err_uv
.endc
.end
