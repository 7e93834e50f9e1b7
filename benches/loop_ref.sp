refbuf loop gain with dac_core as its load at codes 8, 128 and 247

* VREF stands in for vref_5t (0.43 V at ss, 0.57 V at ff: override vref) behind an estimated output impedance.
* Each IBN stands in for a 250 nA sink of bias_gen.
.param vref=0.5
.options reltol=1e-6 vntol=1n

* SUPPLIES AND BIAS
vsupply VDD 0 {vdd}
vref_src vref_in 0 {vref}
rvref vref_in vref 1meg

* CODE PINS
* code 8 on line a, 128 on line b, 247 on line c
vlow low_src 0 0
vhigh high_src 0 {vdd}
rlow low_src low_in 1k
rhigh high_src high_in 1k
xblow low_in 0 0 VDD VDD low sky130_fd_sc_hd__buf_1
xbhigh high_in 0 0 VDD VDD high sky130_fd_sc_hd__buf_1

* LOOPS
* The 0 V probe sits where the top level ties FB to VTOP and carries the AC stimulus.
ibias8 ibn8 0 250n
xbuf8 VDD 0 vref ibn8 vtop8 fb8 refbuf
vprobe8 fb8 vtop8 dc 0 ac 0
iinject8 0 vtop8 dc 0 ac 0
xcore8 VDD 0 vtop8 low low low low high low low low tap8 mid8 dac_core
cw_vtop8 vtop8 0 60f
cw_tap8 tap8 0 20f
cw_mid8 mid8 0 30f

ibias128 ibn128 0 250n
xbuf128 VDD 0 vref ibn128 vtop128 fb128 refbuf
vprobe128 fb128 vtop128 dc 0 ac 0
iinject128 0 vtop128 dc 0 ac 0
xcore128 VDD 0 vtop128 high low low low low low low low tap128 mid128 dac_core
cw_vtop128 vtop128 0 60f
cw_tap128 tap128 0 20f
cw_mid128 mid128 0 30f

ibias247 ibn247 0 250n
xbuf247 VDD 0 vref ibn247 vtop247 fb247 refbuf
vprobe247 fb247 vtop247 dc 0 ac 0
iinject247 0 vtop247 dc 0 ac 0
xcore247 VDD 0 vtop247 high high high high low high high high tap247 mid247 dac_core
cw_vtop247 vtop247 0 60f
cw_tap247 tap247 0 20f
cw_mid247 mid247 0 30f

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
