vref_5t temperature sweep

* SUPPLY
vsup VDD 0 {vdd}
vkick kin 0 0
xb1 kin 0 0 VDD VDD kick sky130_fd_sc_hd__buf_1

* DEVICES UNDER TEST
vref_supply VDD vdd_ref 0
xref vdd_ref 0 vref kick ibn_kick 0 vref_5t
xbias VDD 0 ibn_ref ibn_out ibn_kick 0 bias_gen

* LOADS
xdr ibn_ref ibn_ref VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdo ibn_out ibn_out VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
save v(vref) i(vref_supply)
dc temp 0 70 1
let vref_max = maximum(v(vref))
let vref_min = minimum(v(vref))
let vref_mean = mean(v(vref))
let vref_tc_ppm = (vref_max - vref_min) / (vref_mean * 70) * 1e6
let vref_v = v(vref)[27]
let iref_na = i(vref_supply)[27] * 1e9
print vref_v vref_tc_ppm iref_na
.endc
.end
