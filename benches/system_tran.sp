anistringdac system bench, transient: supply ramp, reset, calibration, then a code sequence
.include ../ip/anistringdac.sp

.param tramp=100u trst=150u tclk=30.517578u edge=5n
* the code steps; the control section repeats these times
.param t1=2.2m t2=2.24m t3=2.28m t4=2.32m t5=2.36m

* SUPPLIES
* The DAC and its logic's output buffers share one supply; the SoC's drivers have their own.
vsupply vdd_src 0 pwl(0 0 {tramp} {vdd})
rsupply vdd_src vdd 2
vsoc soc_src 0 pwl(0 0 {tramp} {vdd})
rsoc soc_src soc 2

* CLOCK AND RESET
vclk clk_src 0 pulse(0 {vdd} 5u {edge} {edge} {tclk/2-edge} {tclk})
vrst rst_src 0 pwl(0 0 {trst} 0 {trst+edge} {vdd})
rclk clk_src clk_in 1k
rrst rst_src rst_in 1k
xbclk clk_in 0 0 soc soc clk sky130_fd_sc_hd__buf_1
xbrst rst_in 0 0 soc soc rst_n sky130_fd_sc_hd__buf_1

* CODE PINS
* 240 through start-up, then 8, 64, 128, 192 and 247
vc7 c7_src 0 pwl(0 {vdd} {t1} {vdd} {t1+edge} 0 {t3} 0 {t3+edge} {vdd})
vc6 c6_src 0 pwl(0 {vdd} {t1} {vdd} {t1+edge} 0 {t2} 0 {t2+edge} {vdd} {t3} {vdd} {t3+edge} 0 {t4} 0 {t4+edge} {vdd})
vc5 c5_src 0 pwl(0 {vdd} {t1} {vdd} {t1+edge} 0 {t5} 0 {t5+edge} {vdd})
vc4 c4_src 0 pwl(0 {vdd} {t1} {vdd} {t1+edge} 0 {t5} 0 {t5+edge} {vdd})
vc3 c3_src 0 pwl(0 0 {t1} 0 {t1+edge} {vdd} {t2} {vdd} {t2+edge} 0)
vc2 c2_src 0 pwl(0 0 {t5} 0 {t5+edge} {vdd})
vc1 c1_src 0 pwl(0 0 {t5} 0 {t5+edge} {vdd})
vc0 c0_src 0 pwl(0 0 {t5} 0 {t5+edge} {vdd})
rc7 c7_src c7_in 1k
rc6 c6_src c6_in 1k
rc5 c5_src c5_in 1k
rc4 c4_src c4_in 1k
rc3 c3_src c3_in 1k
rc2 c2_src c2_in 1k
rc1 c1_src c1_in 1k
rc0 c0_src c0_in 1k
xbc7 c7_in 0 0 soc soc code7 sky130_fd_sc_hd__buf_1
xbc6 c6_in 0 0 soc soc code6 sky130_fd_sc_hd__buf_1
xbc5 c5_in 0 0 soc soc code5 sky130_fd_sc_hd__buf_1
xbc4 c4_in 0 0 soc soc code4 sky130_fd_sc_hd__buf_1
xbc3 c3_in 0 0 soc soc code3 sky130_fd_sc_hd__buf_1
xbc2 c2_in 0 0 soc soc code2 sky130_fd_sc_hd__buf_1
xbc1 c1_in 0 0 soc soc code1 sky130_fd_sc_hd__buf_1
xbc0 c0_in 0 0 soc soc code0 sky130_fd_sc_hd__buf_1

.include cal_logic.inc

* DAC
xdut vdd 0 code7 code6 code5 code4 code3 code2 code1 code0 out trim4 trim3 trim2 trim1 trim0 cal dig_en kick dig anistringdac
cload out 0 10p
cdig dig 0 2f

* KLU cuts the run time of this 1,300-device netlist by more than half.
.option klu

.control
save v(vdd) v(out) v(ready) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(xdut.xdac.vref) i(vsupply)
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

* code sequence
meas tran out8 avg v(out) from=2.235m to=2.24m
meas tran out64 avg v(out) from=2.275m to=2.28m
meas tran out128 avg v(out) from=2.315m to=2.32m
meas tran out192 avg v(out) from=2.355m to=2.36m
meas tran out247 avg v(out) from=2.395m to=2.4m

set wr_singlescale
wrdata startup.txt v(xdut.xdac.vref) v(out) v(ready)
.endc
.end
