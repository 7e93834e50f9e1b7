bias_gen sink currents and start-up on a supply ramp

* SUPPLY
* The DC value sets the operating point and the ramp drives the transient.
vsup VDD 0 dc {vdd} pwl(0 0 100u {vdd})
vbias_supply VDD vdd_bias 0

* DEVICE UNDER TEST
xbias vdd_bias 0 ibn_ref ibn_out ibn_kick 0 bias_gen

* RECEIVER DIODES
* refbuf's and outbuf's bias diodes and vref_5t's kick diode, each behind its own sense source
vref_sense VDD ref_top 0
vout_sense VDD out_top 0
vkick_sense VDD kick_top 0
xdr ibn_ref ibn_ref ref_top ref_top sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdo ibn_out ibn_out out_top out_top sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdk ibn_kick ibn_kick kick_top kick_top sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
save i(vref_sense) i(vout_sense) i(vkick_sense) i(vbias_supply)

* OPERATING POINT
op
let i_ref_na = i(vref_sense) * 1e9
let i_out_na = i(vout_sense) * 1e9
let i_kick_na = i(vkick_sense) * 1e9
let i_total_ua = (i(vbias_supply) + i(vref_sense) + i(vout_sense) + i(vkick_sense)) * 1e6
compose sinks values $&i_ref_na $&i_out_na $&i_kick_na
let i_min_na = vecmin(sinks)
let i_max_na = vecmax(sinks)
print i_ref_na i_out_na i_kick_na i_min_na i_max_na i_total_ua

* SUPPLY RAMP
* The sinks are read 200 us after the ramp ends, and the time is that of the last sink to reach
* its lower limit.
tran 0.5u 300u
meas tran ramp_ref find i(vref_sense) at=300u
meas tran ramp_out find i(vout_sense) at=300u
meas tran ramp_kick find i(vkick_sense) at=300u
compose ramp values $&ramp_ref $&ramp_out $&ramp_kick
let i_ramp_min_na = vecmin(ramp) * 1e9
let lowest = min(i(vref_sense), min(i(vout_sense), i(vkick_sense)))
meas tran t_window when lowest=175n rise=last
let t_start_us = t_window * 1e6
print i_ramp_min_na t_start_us
.endc
.end
