anistringdac output buffer loop gain into 10 pF at codes 8, 128 and 247
.include ../../ip/anistringdac.sp
.include fixed_levels.inc
.option klu

vdd vdd 0 {vdd}

* DACS
* One copy for each code, with a 0 V probe between OUT and the output buffer's FB carrying the stimulus.
xdac8 vdd 0 low low low low high low low low out8 fb8 vtop8 vtop8 high low low low low low low low dig8 low anistringdac_loops
vprobe8 fb8 out8 dc 0 ac 1
cload8 out8 0 10p
cdig8 dig8 0 2f
xdac128 vdd 0 high low low low low low low low out128 fb128 vtop128 vtop128 high low low low low low low low dig128 low anistringdac_loops
vprobe128 fb128 out128 dc 0 ac 1
cload128 out128 0 10p
cdig128 dig128 0 2f
xdac247 vdd 0 high high high high low high high high out247 fb247 vtop247 vtop247 high low low low low low low low dig247 low anistringdac_loops
vprobe247 fb247 out247 dc 0 ac 1
cload247 out247 0 10p
cdig247 dig247 0 2f

.control
ac dec 20 0.1 100meg
set unit = _deg
let pm_deg = 360
let ugf_hz = 0
let gain_db = 1000
foreach c 8 128 247
  let loop = -v(out$c) / v(fb$c)
  let loop_db = db(loop)
  let loop_phase = 180 / pi * cph(loop)
  wrdata loop_out_{$c}.txt loop_db loop_phase
  meas ac crossing when loop_db=0 fall=1
  meas ac phase_at find loop_phase at=crossing
  let margin = 180 + phase_at
  let dc_gain = loop_db[0]
  echo "pm$c$unit = $&margin"
  echo "gain_db_$c = $&dc_gain"
  if margin < pm_deg
    let pm_deg = margin
    let ugf_hz = crossing
  end
  if dc_gain < gain_db
    let gain_db = dc_gain
  end
end
print pm_deg ugf_hz gain_db
.endc
.end
