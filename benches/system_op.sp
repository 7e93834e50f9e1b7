anistringdac system bench, operating point at the final trim and code 240
.include ../ip/anistringdac.sp

* The same netlist at the corner, with TRIM at the code that the transient's search found.
.param b4=1 b3=0 b2=0 b1=0 b0=0
vdd vdd 0 {vdd}
vt4 t4_src 0 {b4*vdd}
vt3 t3_src 0 {b3*vdd}
vt2 t2_src 0 {b2*vdd}
vt1 t1_src 0 {b1*vdd}
vt0 t0_src 0 {b0*vdd}
xbt4 t4_src 0 0 vdd vdd trim4 sky130_fd_sc_hd__buf_1
xbt3 t3_src 0 0 vdd vdd trim3 sky130_fd_sc_hd__buf_1
xbt2 t2_src 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_1
xbt1 t1_src 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_1
xbt0 t0_src 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_1
.include fixed_levels.inc
xdut vdd 0 high high high high low low low low out trim4 trim3 trim2 trim1 trim0 low low low dig anistringdac
cload out 0 10p
cdig dig 0 2f

.control
op
let vref_final_v = v(xdut.xdac.vref)
let out_final_v = v(out)
let vtop_final_v = v(xdut.vtop)
print vref_final_v out_final_v vtop_final_v

* reference current, both branches from VDD
let i_zero_vgs = @m.xdut.xdac.xref.xm3a.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xdac.xref.xm3b.msky130_fd_pr__pfet_01v8_lvt[id]
+ + @m.xdut.xdac.xref.xm3c.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xdac.xref.xm3d.msky130_fd_pr__pfet_01v8_lvt[id]
let iref_na = (abs(i_zero_vgs) + abs(@m.xdut.xdac.xref.xm1.msky130_fd_pr__pfet_01v8[id])) * 1e9
print iref_na
.endc
.end
