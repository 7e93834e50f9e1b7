.subckt refbuf VDD VSS VREF IBN VTOP FB PD

* BIAS
* 250 nA drawn out of IBN by bias_gen, gm/ID 15, L 2 for output resistance
xmb IBN IBN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* tail, two units for 500 nA
xmt1 tail IBN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt2 tail IBN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* FIRST STAGE
* pair, gm/ID 19 at 250 nA a side, n-well on VDD for 0.37 V of VSD at ff_hot
xm1 d1 fbtap tail VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=4.64 as=4.64 pd=33.2 ps=33.2
xm2 d2 VREF tail VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=4.64 as=4.64 pd=33.2 ps=33.2
* NMOS diodes and mirrors, gm/ID 20, L 4 for gain
xm3 d1 d1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm5 o1 d1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4 d2 d2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm6 pm d2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* PMOS mirror into o1, same unit as the bias
xm7 pm pm VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm8 o1 pm VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SECOND STAGE
* The stage has no pull-down of its own, because the string and the divider always sink the output.
* gm/ID 17 at 2.5 uA, standard VT so that o1 leaves xm8 its headroom
xm9 VTOP o1 VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=4 ad=6.96 as=6.96 pd=50.3 ps=50.3

* MILLER CAPACITOR
* about 1 pF for a 400 kHz crossover, bottom plate on VTOP, with about 100 kohm in series for a
* left-half-plane zero near 2 MHz against the output pole under the string's load
xcc ccb VTOP sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xrz o1 ccb VSS sky130_fd_pr__res_high_po w=1 l=300

* POWER-DOWN
xpd_n pdb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ local PDB inverter, L 0.5 against leakage at hot corners
xpd_p pdb PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpi IBN pdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ tail and mirrors off
xpo o1 pdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ xm9 off, L 1 for little leakage into o1

* DIVIDER
* Fourteen 173 kohm units with the tap nine up give VTOP = 14/9 VREF, 0.90 V for the reference's 0.577 V at tt,
* with the 2.4 Mohm total of the earlier eleven-unit divider. If the reference moves, move fbtap or change the unit count.
xr1 FB div13 VSS sky130_fd_pr__res_high_po w=0.35 l=173
xr2 div13 div12 VSS sky130_fd_pr__res_high_po w=0.35 l=173
xr3 div12 div11 VSS sky130_fd_pr__res_high_po w=0.35 l=173
xr4 div11 div10 VSS sky130_fd_pr__res_high_po w=0.35 l=173
xr5 div10 fbtap VSS sky130_fd_pr__res_high_po w=0.35 l=173
xr6 fbtap div8 VSS sky130_fd_pr__res_high_po w=0.35 l=173
xr7 div8 div7 VSS sky130_fd_pr__res_high_po w=0.35 l=173
xr8 div7 div6 VSS sky130_fd_pr__res_high_po w=0.35 l=173
xr9 div6 div5 VSS sky130_fd_pr__res_high_po w=0.35 l=173
xr10 div5 div4 VSS sky130_fd_pr__res_high_po w=0.35 l=173
xr11 div4 div3 VSS sky130_fd_pr__res_high_po w=0.35 l=173
xr12 div3 div2 VSS sky130_fd_pr__res_high_po w=0.35 l=173
xr13 div2 div1 VSS sky130_fd_pr__res_high_po w=0.35 l=173
xr14 div1 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=173

* WIRE LOAD ESTIMATE
cw_tail tail VSS 3f
cw_d1 d1 VSS 2f
cw_d2 d2 VSS 2f
cw_pm pm VSS 2f
cw_o1 o1 VSS 3f
cw_ccb ccb VSS 2f
cw_fbtap fbtap VSS 3f
cw_pdb pdb VSS 2f
.ends refbuf
