anistringdac system bench, transient: supply ramp, reset, calibration, then a code sequence
.include ../ip/anistringdac.sp

.include supply_clock_reset.inc
.include code_buffers.inc

* SOC SUPPLY
* The DAC and its logic's output buffers share one supply; the SoC's drivers have their own.
vsoc soc_src 0 pwl(0 0 {tramp} {vdd})
rsoc soc_src soc 2
xclock clk_src rst_src clk rst_n soc clock_drivers

* CODE PINS
* 240 through start-up, then 8, 64, 128, 192 and 247 at the times t1 to t5, which the control
* section repeats
.param t1=2.2m t2=2.24m t3=2.28m t4=2.32m t5=2.36m
vc7 c7_src 0 pwl(0 {vdd} {t1} {vdd} {t1+edge} 0 {t3} 0 {t3+edge} {vdd})
vc6 c6_src 0 pwl(0 {vdd} {t1} {vdd} {t1+edge} 0 {t2} 0 {t2+edge} {vdd} {t3} {vdd} {t3+edge} 0 {t4} 0 {t4+edge} {vdd})
vc5 c5_src 0 pwl(0 {vdd} {t1} {vdd} {t1+edge} 0 {t5} 0 {t5+edge} {vdd})
vc4 c4_src 0 pwl(0 {vdd} {t1} {vdd} {t1+edge} 0 {t5} 0 {t5+edge} {vdd})
vc3 c3_src 0 pwl(0 0 {t1} 0 {t1+edge} {vdd} {t2} {vdd} {t2+edge} 0)
vc2 c2_src 0 pwl(0 0 {t5} 0 {t5+edge} {vdd})
vc1 c1_src 0 pwl(0 0 {t5} 0 {t5+edge} {vdd})
vc0 c0_src 0 pwl(0 0 {t5} 0 {t5+edge} {vdd})
xcode c7_src c6_src c5_src c4_src c3_src c2_src c1_src c0_src code7 code6 code5 code4 code3 code2 code1 code0 soc
+ code_drivers

.include cal_logic.inc

* DAC
xdut vdd 0 code7 code6 code5 code4 code3 code2 code1 code0 out trim4 trim3 trim2 trim1 trim0 cal dig_en kick dig anistringdac
cload out 0 10p
cdig dig 0 2f

* KLU cuts the run time of this 1,300-device netlist by more than half.
.option klu

.control
save v(vdd) v(out) v(ready) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(xdut.xdac.vref) v(xdut.vtop) i(vsupply)
+ @m.xdut.xdac.xref.xm3a.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xdac.xref.xm3b.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xdac.xref.xm3c.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xdac.xref.xm3d.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xdac.xref.xm1.msky130_fd_pr__pfet_01v8[id]
tran 1u 2.4m
let last = length(time) - 1
let half = v(vdd)[last] / 2

* final trim code
let b4 = v(trim4)[last] gt half
let b3 = v(trim3)[last] gt half
let b2 = v(trim2)[last] gt half
let b1 = v(trim1)[last] gt half
let b0 = v(trim0)[last] gt half
let trim = 16 * b4 + 8 * b3 + 4 * b2 + 2 * b1 + b0
print trim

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

* reference current over the same window, both branches from VDD
let i_zero_vgs = @m.xdut.xdac.xref.xm3a.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xdac.xref.xm3b.msky130_fd_pr__pfet_01v8_lvt[id]
+ + @m.xdut.xdac.xref.xm3c.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xdac.xref.xm3d.msky130_fd_pr__pfet_01v8_lvt[id]
let iref = abs(i_zero_vgs) + abs(@m.xdut.xdac.xref.xm1.msky130_fd_pr__pfet_01v8[id])
meas tran iref_final avg iref from=2.18m to=2.2m
let iref_na = iref_final * 1e9
print iref_na

* code sequence
meas tran out8 avg v(out) from=2.235m to=2.24m
meas tran out64 avg v(out) from=2.275m to=2.28m
meas tran out128 avg v(out) from=2.315m to=2.32m
meas tran out192 avg v(out) from=2.355m to=2.36m
meas tran out247 avg v(out) from=2.395m to=2.4m

set wr_singlescale
wrdata startup.txt v(xdut.xdac.vref) v(out) v(ready) v(vdd)
.endc
.end
