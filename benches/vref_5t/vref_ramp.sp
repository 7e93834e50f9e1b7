vref_5t start-up on the supply ramp and wake from power-down

* SUPPLY, KICK AND PD
* PD is high from 2.5 ms to 3.0 ms with KICK high, as the logic holds it, and KICK stays high
* for 8 clock periods of 30.5 us after PD falls.
vsup VDD 0 pwl(0 0 100u {vdd})
vkick kin 0 pwl(0 0 100u {vdd} 394u {vdd} 394.005u 0 2.5m 0 2.500005m {vdd} 3.244m {vdd} 3.244005m 0)
xb1 kin 0 0 VDD VDD kick sky130_fd_sc_hd__buf_1
vpd pin 0 pwl(0 0 2.5m 0 2.500005m {vdd} 3.0m {vdd} 3.000005m 0)
xb2 pin 0 0 VDD VDD pd sky130_fd_sc_hd__buf_1

* DEVICES UNDER TEST
vref_supply VDD vdd_ref 0
xref vdd_ref 0 vref kick ibn_kick pd vref_5t
vbias_ground bias_vss 0 0
xbias VDD bias_vss ibn_ref ibn_out ibn_kick 0 bias_gen

* LOADS
* refbuf input gate, stood in by a kit capacitor of its estimated size
xcl vref 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* refbuf and outbuf bias diodes
xdr ibn_ref ibn_ref VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdo ibn_out ibn_out VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
save v(vref) v(xbias.nb) i(vref_supply) i(vbias_ground)
tran 1u 4.5m 0 2u
let npoints = length(v(vref))

* START-UP
* The final value is the one just before PD rises, and crossings after it are masked off.
meas tran vref_v find v(vref) at=2.5m
let before_pd = time lt 2.5m
let error = (abs(v(vref) - vref_v) - vref_v / 256) * before_pd - (1 - before_pd)
meas tran t_last when error=0 cross=last
let t_vref_ms = t_last * 1e3
let nb_final = v(xbias.nb)[npoints - 1]
meas tran t_nb when v(xbias.nb)=0.95*nb_final cross=1
let t_bias_us = t_nb * 1e6
meas tran iref_avg avg i(vref_supply) from=2m to=2.5m
meas tran ibias_avg avg i(vbias_ground) from=2m to=2.5m
let iref_na = iref_avg * 1e9
let ibias_ua = ibias_avg * 1e6

* POWER-DOWN
meas tran iref_pd_avg avg i(vref_supply) from=2.9m to=3.0m
meas tran vref_pd_max max v(vref) from=2.9m to=3.0m
let iref_pd_pa = iref_pd_avg * 1e12
let vref_pd_mv = vref_pd_max * 1e3

* WAKE
let vref_wake_v = v(vref)[npoints - 1]
let after_wake = time gt 3.0m
let wake_error = (abs(v(vref) - vref_wake_v) - vref_wake_v / 256) * after_wake + (1 - after_wake)
meas tran t_wake_last when wake_error=0 cross=last
let t_vref_wake_ms = (t_wake_last - 3.0m) * 1e3

print t_vref_ms vref_v iref_na ibias_ua t_bias_us iref_pd_pa vref_pd_mv t_vref_wake_ms vref_wake_v
.endc
.end
