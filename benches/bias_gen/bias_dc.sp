bias_gen sink currents

* SUPPLY
vsup VDD 0 {vdd}
vbias_supply VDD vdd_bias 0

* DEVICE UNDER TEST
xbias vdd_bias 0 ibn_ref ibn_out ibn_kick 0 bias_gen

* RECEIVER DIODES
vref_sense VDD ref_top 0
vout_sense VDD out_top 0
vkick_sense VDD kick_top 0
xdr ibn_ref ibn_ref ref_top ref_top sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdo ibn_out ibn_out out_top out_top sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdk ibn_kick ibn_kick kick_top kick_top sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
save all
op
let i_ref_na = i(vref_sense) * 1e9
let i_out_na = i(vout_sense) * 1e9
let i_kick_na = i(vkick_sense) * 1e9
let i_total_ua = (i(vbias_supply) + i(vref_sense) + i(vout_sense) + i(vkick_sense)) * 1e6
print i_ref_na i_out_na i_kick_na i_total_ua
.endc
.end
