.subckt refbuf VDD VSS VREF IBN VTOP FB

* BIAS
* 250 nA drawn out of IBN by bias_gen, gm/ID 15, L 2 for output resistance
xmb IBN IBN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* tail, two units for 500 nA
xmt1 tail IBN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt2 tail IBN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* FIRST STAGE
* pair, gm/ID 19 at 250 nA a side; n-well on VDD keeps 0.3 V across the pair at ff_hot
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
* Only a pull-up is needed, because the string and the divider always sink at least 2 uA.
* gm/ID 17 at 2.5 uA, standard VT so o1 sits low enough for xm8
xm9 VTOP o1 VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=4 ad=6.96 as=6.96 pd=50.3 ps=50.3

* MILLER CAPACITOR
* about 1 pF, loop crossover near 400 kHz; bottom plate on the low-impedance side
xcc o1 VTOP sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* DIVIDER
* Nine 220 kohm units, tap five up, so VTOP = 1.8 VREF. The ratio assumes VREF = 0.50 V at tt;
* move the fbtap connection (or the unit count) if the reference lands elsewhere.
xr1 FB div8 VSS sky130_fd_pr__res_high_po w=0.35 l=220
xr2 div8 div7 VSS sky130_fd_pr__res_high_po w=0.35 l=220
xr3 div7 div6 VSS sky130_fd_pr__res_high_po w=0.35 l=220
xr4 div6 fbtap VSS sky130_fd_pr__res_high_po w=0.35 l=220
xr5 fbtap div4 VSS sky130_fd_pr__res_high_po w=0.35 l=220
xr6 div4 div3 VSS sky130_fd_pr__res_high_po w=0.35 l=220
xr7 div3 div2 VSS sky130_fd_pr__res_high_po w=0.35 l=220
xr8 div2 div1 VSS sky130_fd_pr__res_high_po w=0.35 l=220
xr9 div1 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=220

* WIRE LOAD ESTIMATE
cw_tail tail VSS 3f
cw_d1 d1 VSS 2f
cw_d2 d2 VSS 2f
cw_pm pm VSS 2f
cw_o1 o1 VSS 3f
cw_fbtap fbtap VSS 3f
.ends refbuf
