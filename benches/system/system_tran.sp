anistringdac system bench, transient: supply ramp, reset, calibration, a code sequence, power-down, wake and more codes
.include ../../ip/anistringdac.sp

.include supply_clock_reset.inc
.include code_buffers.inc

* SOC SUPPLY
* The DAC and its logic's output buffers share one supply; the SoC's drivers have their own.
vsoc soc_src 0 pwl(0 0 {tramp} {vdd})
rsoc soc_src soc 2
xclock clk_src rst_src clk rst_n soc clock_drivers

* POWER-DOWN
* PD is high from tpd to twake, after the first code sequence, while code 247 is held.
.param tpd=2.4m twake=2.7m
vpd pd_src 0 pwl(0 0 {tpd} 0 {tpd+edge} {vdd} {twake} {vdd} {twake+edge} 0)
rpd pd_src pd_in 1k
xbpd pd_in 0 0 soc soc pd sky130_fd_sc_hd__buf_1

* CODE PINS
* 240 through start-up, then 8, 64, 128, 192 and 247 at the times t1 to t5, which the control
* section repeats. 247 is held through power-down and the wake, then 8 and 128 follow at t6 and t7.
.param t1=2.2m t2=2.24m t3=2.28m t4=2.32m t5=2.36m t6=4.0m t7=4.04m
vc7 c7_src 0 pwl(0 {vdd} {t1} {vdd} {t1+edge} 0 {t3} 0 {t3+edge} {vdd} {t6} {vdd} {t6+edge} 0 {t7} 0 {t7+edge} {vdd})
vc6 c6_src 0 pwl(0 {vdd} {t1} {vdd} {t1+edge} 0 {t2} 0 {t2+edge} {vdd} {t3} {vdd} {t3+edge} 0 {t4} 0 {t4+edge} {vdd} {t6} {vdd} {t6+edge} 0)
vc5 c5_src 0 pwl(0 {vdd} {t1} {vdd} {t1+edge} 0 {t5} 0 {t5+edge} {vdd} {t6} {vdd} {t6+edge} 0)
vc4 c4_src 0 pwl(0 {vdd} {t1} {vdd} {t1+edge} 0 {t5} 0 {t5+edge} {vdd} {t6} {vdd} {t6+edge} 0)
vc3 c3_src 0 pwl(0 0 {t1} 0 {t1+edge} {vdd} {t2} {vdd} {t2+edge} 0 {t6} 0 {t6+edge} {vdd} {t7} {vdd} {t7+edge} 0)
vc2 c2_src 0 pwl(0 0 {t5} 0 {t5+edge} {vdd} {t6} {vdd} {t6+edge} 0)
vc1 c1_src 0 pwl(0 0 {t5} 0 {t5+edge} {vdd} {t6} {vdd} {t6+edge} 0)
vc0 c0_src 0 pwl(0 0 {t5} 0 {t5+edge} {vdd} {t6} {vdd} {t6+edge} 0)
xcode c7_src c6_src c5_src c4_src c3_src c2_src c1_src c0_src code7 code6 code5 code4 code3 code2 code1 code0 soc
+ code_drivers

.include cal_logic.inc

* DAC
* vip separates the DAC's own supply current from its logic's output buffers.
vip vdd vdd_ip 0
xdut vdd_ip 0 code7 code6 code5 code4 code3 code2 code1 code0 out trim4 trim3 trim2 trim1 trim0 cal dig_en kick dig pd anistringdac
cload out 0 10p
cdig dig 0 2f

* KLU cuts the run time of this 1,300-device netlist by more than half.
.option klu

.control
save v(vdd) v(out) v(ready) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(xdut.xdac.vref) v(xdut.vtop) i(vsupply) i(vip)
tran 1u 4.08m
let last = length(time) - 1
let half = v(vdd)[last] / 2

* final trim code, and the code held before power-down
let b4 = v(trim4)[last] gt half
let b3 = v(trim3)[last] gt half
let b2 = v(trim2)[last] gt half
let b1 = v(trim1)[last] gt half
let b0 = v(trim0)[last] gt half
let trim = 16 * b4 + 8 * b3 + 4 * b2 + 2 * b1 + b0
print trim
meas tran pre4 find v(trim4) at=2.39m
meas tran pre3 find v(trim3) at=2.39m
meas tran pre2 find v(trim2) at=2.39m
meas tran pre1 find v(trim1) at=2.39m
meas tran pre0 find v(trim0) at=2.39m
let trim_pre = 16 * (pre4 gt half) + 8 * (pre3 gt half) + 4 * (pre2 gt half) + 2 * (pre1 gt half) + (pre0 gt half)
print trim_pre

* supply current after ready, at code 240
meas tran isupply avg i(vsupply) from=1.9m to=2.2m
let iq_ua = -isupply * 1e6
print iq_ua

* final values over the last 20 us of the code-240 hold, and their drift from 300 us earlier
meas tran vref_final_v avg v(xdut.xdac.vref) from=2.18m to=2.2m
meas tran vref_early avg v(xdut.xdac.vref) from=1.88m to=1.9m
meas tran out_final_v avg v(out) from=2.18m to=2.2m
meas tran out_early avg v(out) from=1.88m to=1.9m
meas tran vtop_final_v avg v(xdut.vtop) from=2.18m to=2.2m
let vref_drift_uv = abs(vref_final_v - vref_early) * 1e6
let out_drift_uv = abs(out_final_v - out_early) * 1e6
print vref_final_v out_final_v vtop_final_v vref_drift_uv out_drift_uv

* code sequence
meas tran out8 avg v(out) from=2.235m to=2.24m
meas tran out64 avg v(out) from=2.275m to=2.28m
meas tran out128 avg v(out) from=2.315m to=2.32m
meas tran out192 avg v(out) from=2.355m to=2.36m
meas tran out247 avg v(out) from=2.395m to=2.4m

* power-down, over its last 100 us
meas tran ipd avg i(vsupply) from=2.6m to=2.7m
meas tran ipd_ip avg i(vip) from=2.6m to=2.7m
meas tran out_pd avg v(out) from=2.6m to=2.7m
let ipd_na = -ipd * 1e9
let ipd_ip_na = ipd_ip * 1e9
let out_pd_uv = out_pd * 1e6
print ipd_na ipd_ip_na out_pd_uv

* after the wake, code 247 settled, then 8 and 128
meas tran wake247_final avg v(out) from=3.98m to=4.0m
meas tran wake247_early avg v(out) from=3.78m to=3.8m
meas tran wake8 avg v(out) from=4.035m to=4.04m
meas tran wake128 avg v(out) from=4.075m to=4.08m
print wake247_final wake247_early wake8 wake128

set wr_singlescale
wrdata startup.txt v(xdut.xdac.vref) v(out) v(ready) v(vdd)
.endc
.end
