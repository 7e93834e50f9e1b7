refbuf loop gain with the drawn core as its load, at codes 8, 128 and 247 and VREF at both ends of its range
* refbuf and dac_core alone. VREF is a bench source behind the estimated output impedance of vref_5t, at both
* ends of the reference's range over the corners (0.483 V at sf_cold to 0.700 V at fs_hot): at every corner the margin
* is least at the low end. IBN is the 250 nA sink of bias_gen, as in refbuf_dc.sp.
* The wiring between the blocks is the top level's estimate. TAP carries one input device of the output
* buffer's pair as a follower on its half of the tail current: near the top of the string its gate costs
* the loop about 2 degrees at code 247, which the whole-circuit bench loop_ref shows.
.param vref=0.58
.options reltol=1e-6 vntol=1n klu

vsupply vdd 0 {vdd}
vhigh high 0 {vdd}

* LOOPS
* One copy for each code, each with its own VREF and IBN so that no stimulus reaches another copy.
* The 0 V probe sits where the top level ties FB to VTOP and carries the voltage stimulus; the current
* source injects the current stimulus.
vref8 vref_in8 0 {vref}
rvref8 vref_in8 vref8 1meg
ibias8 ibn8 0 250n
xbuf8 vdd 0 vref8 ibn8 vtop8 fb8 0 refbuf
vprobe8 fb8 vtop8 dc 0 ac 0
iinject8 0 vtop8 dc 0 ac 0
xcore8 vdd 0 vtop8 0 0 0 0 high 0 0 0 tap8 mid8 dac_core
cw_vref8 vref8 0 10f
cw_vtop8 vtop8 0 60f
cw_tap8 tap8 0 20f
cw_mid8 mid8 0 30f
xin8 0 tap8 tail8 vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=8 nf=16 ad=18.6 as=18.6 pd=137 ps=137
itail8 vdd tail8 0.5u
vref128 vref_in128 0 {vref}
rvref128 vref_in128 vref128 1meg
ibias128 ibn128 0 250n
xbuf128 vdd 0 vref128 ibn128 vtop128 fb128 0 refbuf
vprobe128 fb128 vtop128 dc 0 ac 0
iinject128 0 vtop128 dc 0 ac 0
xcore128 vdd 0 vtop128 high 0 0 0 0 0 0 0 tap128 mid128 dac_core
cw_vref128 vref128 0 10f
cw_vtop128 vtop128 0 60f
cw_tap128 tap128 0 20f
cw_mid128 mid128 0 30f
xin128 0 tap128 tail128 vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=8 nf=16 ad=18.6 as=18.6 pd=137 ps=137
itail128 vdd tail128 0.5u
vref247 vref_in247 0 {vref}
rvref247 vref_in247 vref247 1meg
ibias247 ibn247 0 250n
xbuf247 vdd 0 vref247 ibn247 vtop247 fb247 0 refbuf
vprobe247 fb247 vtop247 dc 0 ac 0
iinject247 0 vtop247 dc 0 ac 0
xcore247 vdd 0 vtop247 high high high high 0 high high high tap247 mid247 dac_core
cw_vref247 vref247 0 10f
cw_vtop247 vtop247 0 60f
cw_tap247 tap247 0 20f
cw_mid247 mid247 0 30f
xin247 0 tap247 tail247 vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=8 nf=16 ad=18.6 as=18.6 pd=137 ps=137
itail247 vdd tail247 0.5u

.control
save v(vtop8) v(fb8) i(vprobe8) v(vtop128) v(fb128) i(vprobe128) v(vtop247) v(fb247) i(vprobe247)
set unit = _deg
let pm_deg = 360
let ugf_hz = 0
let dc_db = 1000
let vtop_min_v = 10
let vtop_max_v = 0
foreach vref 0.48 0.70
  alterparam vref = $vref
  reset
  op
  foreach c 8 128 247
    if v(vtop$c) < vtop_min_v
      let vtop_min_v = v(vtop$c)
    end
    if v(vtop$c) > vtop_max_v
      let vtop_max_v = v(vtop$c)
    end
  end

  * VOLTAGE INJECTION
  alter @vprobe8[acmag] = 1
  alter @vprobe128[acmag] = 1
  alter @vprobe247[acmag] = 1
  alter @iinject8[acmag] = 0
  alter @iinject128[acmag] = 0
  alter @iinject247[acmag] = 0
  ac dec 20 0.1 100meg
  let tv8 = -v(vtop8)/v(fb8)
  let tv128 = -v(vtop128)/v(fb128)
  let tv247 = -v(vtop247)/v(fb247)
  set voltage = $curplot

  * CURRENT INJECTION
  alter @vprobe8[acmag] = 0
  alter @vprobe128[acmag] = 0
  alter @vprobe247[acmag] = 0
  alter @iinject8[acmag] = 1
  alter @iinject128[acmag] = 1
  alter @iinject247[acmag] = 1
  ac dec 20 0.1 100meg

  * MARGINS
  foreach c 8 128 247
    let ti = (1 + i(vprobe$c))/(-i(vprobe$c))
    let tv = {$voltage}.tv$c
    let loop = (tv*ti - 1)/(tv + ti + 2)
    let loop_db = db(loop)
    let loop_phase = 180/pi*cph(loop)
    meas ac crossing when loop_db=0 fall=1
    meas ac phase_at find loop_phase at=crossing
    let margin = 180 + phase_at
    echo "pm$c$unit = $&margin at VREF $vref"
    if margin < pm_deg
      let pm_deg = margin
      let ugf_hz = crossing
    end
    if loop_db[0] < dc_db
      let dc_db = loop_db[0]
    end
  end
end
let loop_db = dc_db
print pm_deg ugf_hz loop_db vtop_min_v vtop_max_v
.endc
.end
