anistringdac reference buffer loop gain with the string as its load, at codes 8, 128 and 247
.include ../../ip/anistringdac.sp
.include fixed_levels.inc
.options reltol=1e-6 vntol=1n klu

vdd vdd 0 {vdd}

* DACS
* One copy for each code. The 0 V probe sits where the top level ties the reference buffer's FB
* to VTOP and carries the voltage stimulus; the current source injects the current stimulus.
xdac8 vdd 0 low low low low high low low low out8 out8 vtop8 fb8 high low low low low low low low dig8 low anistringdac_loops
vprobe8 fb8 vtop8 dc 0 ac 0
iinject8 0 vtop8 dc 0 ac 0
cload8 out8 0 10p
cdig8 dig8 0 2f
xdac128 vdd 0 high low low low low low low low out128 out128 vtop128 fb128 high low low low low low low low dig128 low anistringdac_loops
vprobe128 fb128 vtop128 dc 0 ac 0
iinject128 0 vtop128 dc 0 ac 0
cload128 out128 0 10p
cdig128 dig128 0 2f
xdac247 vdd 0 high high high high low high high high out247 out247 vtop247 fb247 high low low low low low low low dig247 low anistringdac_loops
vprobe247 fb247 vtop247 dc 0 ac 0
iinject247 0 vtop247 dc 0 ac 0
cload247 out247 0 10p
cdig247 dig247 0 2f

.control
save v(vtop8) v(fb8) i(vprobe8) v(vtop128) v(fb128) i(vprobe128) v(vtop247) v(fb247) i(vprobe247)
op

* VOLTAGE INJECTION
alter @vprobe8[acmag] = 1
alter @vprobe128[acmag] = 1
alter @vprobe247[acmag] = 1
ac dec 20 0.1 100meg
let tv8 = -v(vtop8)/v(fb8)
let tv128 = -v(vtop128)/v(fb128)
let tv247 = -v(vtop247)/v(fb247)

* CURRENT INJECTION
* The loop gain below reads the first sweep back as ac1, so keep the analyses in this order.
alter @vprobe8[acmag] = 0
alter @vprobe128[acmag] = 0
alter @vprobe247[acmag] = 0
alter @iinject8[acmag] = 1
alter @iinject128[acmag] = 1
alter @iinject247[acmag] = 1
ac dec 20 0.1 100meg

* MARGINS
set unit = _deg
let pm_deg = 360
let ugf_hz = 0
let dc_db = 1000
foreach c 8 128 247
  let ti = (1 + i(vprobe$c))/(-i(vprobe$c))
  let loop = (ac1.tv$c*ti - 1)/(ac1.tv$c + ti + 2)
  let loop_db = db(loop)
  let loop_phase = 180/pi*cph(loop)
  meas ac crossing when loop_db=0 fall=1
  meas ac phase_at find loop_phase at=crossing
  let margin = 180 + phase_at
  echo "pm$c$unit = $&margin"
  if margin < pm_deg
    let pm_deg = margin
    let ugf_hz = crossing
  end
  if loop_db[0] < dc_db
    let dc_db = loop_db[0]
  end
end
let loop_db = dc_db
print pm_deg ugf_hz loop_db
.endc
.end
