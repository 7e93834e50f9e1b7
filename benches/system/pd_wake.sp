anistringdac power-down current and wake time, code 128 into 10 pF
.include ../../ip/anistringdac.sp

* SUPPLIES
* The DAC's supply is measured alone; the pin drivers stand in for the logic on a supply of their own.
.param tramp=100u tclk=30.517578u edge=5n
.param tboot=240u tpd=1.3m tpd_len=200u
.param twake={tpd+tpd_len} tkick={twake+8*tclk} tstop={twake+2m}
vsupply vdd_src 0 pwl(0 0 {tramp} {vdd})
rsupply vdd_src vdd 2
vsoc soc_src 0 pwl(0 0 {tramp} {vdd})
rsoc soc_src soc 2

* PINS
* KICK is high through start-up and again from PD rising to eight clock periods after PD falls,
* as the logic drives it. TRIM holds 10000 and CAL and DIG_EN stay low.
vkick kick_src 0 pwl(0 {vdd} {tboot} {vdd} {tboot+edge} 0 {tpd} 0 {tpd+edge} {vdd} {tkick} {vdd} {tkick+edge} 0)
vpd pd_src 0 pwl(0 0 {tpd} 0 {tpd+edge} {vdd} {twake} {vdd} {twake+edge} 0)
vhigh high_src 0 {vdd}
rkick kick_src kick_in 1k
rpd pd_src pd_in 1k
rhigh high_src high_in 1k
xbkick kick_in 0 0 soc soc kick sky130_fd_sc_hd__buf_1
xbpd pd_in 0 0 soc soc pd sky130_fd_sc_hd__buf_1
xbhigh high_in 0 0 soc soc high sky130_fd_sc_hd__buf_1
xblow 0 0 0 soc soc low sky130_fd_sc_hd__buf_1

* DAC
xdut vdd 0 high low low low low low low low out high low low low low low low kick dig pd anistringdac
cload out 0 10p
cdig dig 0 2f

* Gear integration, because the trapezoidal rule rings by about 1 uA from step to step in the
* supply current while PD is high.
.option klu method=gear

.csparam tpd={tpd} twake={twake} tstop={tstop}

.control
save v(out) v(xdut.vtop) v(xdut.xdac.vref) i(vsupply)
set tstop = $&tstop
tran 1u $tstop
let t1 = tpd - 100u
let t2 = twake - 100u
let t3 = tpd - 20u
let t4 = tstop - 20u

* SUPPLY CURRENT
meas tran inorm avg i(vsupply) from=$&t1 to=$&tpd
meas tran ipd avg i(vsupply) from=$&t2 to=$&twake
let iq_ua = -inorm*1e6
let ipd_na = -ipd*1e9

* OUTPUT IN PD AND ITS FINAL VALUE
* The final value is the end of the run, and out_shift_uv compares it with OUT before PD.
meas tran out_pd avg v(out) from=$&t2 to=$&twake
meas tran out_before avg v(out) from=$&t3 to=$&tpd
meas tran vtop_final avg v(xdut.vtop) from=$&t4 to=$&tstop
meas tran out_final avg v(out) from=$&t4 to=$&tstop
let out_pd_mv = out_pd*1e3
let out_shift_uv = (out_final - out_before)*1e6
let lsb = vtop_final/256

* WAKE
let wake_error = abs(v(out) - out_final)
meas tran t_band when wake_error=lsb cross=last from=$&twake
let t_wake_ms = (t_band - twake)*1e3
print iq_ua ipd_na out_pd_mv out_shift_uv t_wake_ms
.endc
.end
