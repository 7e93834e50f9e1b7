outbuf loop gain into 10 pF at inputs of 24 mV, 0.45 V and 1.05 V

vdd vdd 0 {vdd}

* CONTROL PINS
* TRIM at its reset code 10000, CAL and PD low
xbhigh vdd 0 0 vdd vdd high sky130_fd_sc_hd__buf_1
xblow 0 0 0 vdd vdd low sky130_fd_sc_hd__buf_1

* SOURCES
* Code 8 at the smallest span, mid scale and code 247 at the largest, each behind the string and
* tree's tap impedance of about 100 kohm. MID is switched off with CAL low.
vtap8 tap8_src 0 0.024
vtap128 tap128_src 0 0.45
vtap247 tap247_src 0 1.05
vmid mid_src 0 0.45

* BUFFERS
* One copy for each input, with a 0 V probe between OUT and FB carrying the stimulus, and a 250 nA
* sink on IBN standing in for bias_gen.
xrtap8 tap8_src tap8 0 sky130_fd_pr__res_high_po w=0.35 l=100
xrmid8 mid_src mid8 0 sky130_fd_pr__res_high_po w=0.35 l=100
ibn8 ibn8 0 250n
xbuf8 vdd 0 tap8 mid8 out8 fb8 ibn8 high low low low low low low outbuf
vprobe8 fb8 out8 dc 0 ac 1
cload8 out8 0 10p

xrtap128 tap128_src tap128 0 sky130_fd_pr__res_high_po w=0.35 l=100
xrmid128 mid_src mid128 0 sky130_fd_pr__res_high_po w=0.35 l=100
ibn128 ibn128 0 250n
xbuf128 vdd 0 tap128 mid128 out128 fb128 ibn128 high low low low low low low outbuf
vprobe128 fb128 out128 dc 0 ac 1
cload128 out128 0 10p

xrtap247 tap247_src tap247 0 sky130_fd_pr__res_high_po w=0.35 l=100
xrmid247 mid_src mid247 0 sky130_fd_pr__res_high_po w=0.35 l=100
ibn247 ibn247 0 250n
xbuf247 vdd 0 tap247 mid247 out247 fb247 ibn247 high low low low low low low outbuf
vprobe247 fb247 out247 dc 0 ac 1
cload247 out247 0 10p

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
