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
* The nulling resistor is drawn beside the divider at its height: seven W 1 segments of L 41.845 give
* the 97.8 kohm of the single W 1 L 300 body that it replaces.
xrz_1 o1 rz_1 VSS sky130_fd_pr__res_high_po w=1 l=41.845
xrz_2 rz_1 rz_2 VSS sky130_fd_pr__res_high_po w=1 l=41.845
xrz_3 rz_2 rz_3 VSS sky130_fd_pr__res_high_po w=1 l=41.845
xrz_4 rz_3 rz_4 VSS sky130_fd_pr__res_high_po w=1 l=41.845
xrz_5 rz_4 rz_5 VSS sky130_fd_pr__res_high_po w=1 l=41.845
xrz_6 rz_5 rz_6 VSS sky130_fd_pr__res_high_po w=1 l=41.845
xrz_7 rz_6 ccb VSS sky130_fd_pr__res_high_po w=1 l=41.845

* POWER-DOWN
xpd_n pdb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ local PDB inverter, L 0.5 against leakage at hot corners
xpd_p pdb PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpi IBN pdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ tail and mirrors off
xpo o1 pdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ xm9 off, L 1 for little leakage into o1

* DIVIDER
* Fourteen 173 kohm units with the tap nine up give VTOP = 14/9 VREF, 0.90 V for the reference's 0.577 V at tt,
* with the 2.4 Mohm total of the earlier eleven-unit divider. If the reference moves, move fbtap or change the unit count.
* Each unit is four identical segments of L 42.53 in series (173.11 kohm at tt, against 173.09 kohm for one L 173
* body), so that the drawn divider is 47 um high beside the rest of the block rather than 177 um.
xr1_1 FB r1_1 VSS sky130_fd_pr__res_high_po w=0.35 l=42.53
xr1_2 r1_1 r1_2 VSS sky130_fd_pr__res_high_po w=0.35 l=42.53
xr1_3 r1_2 r1_3 VSS sky130_fd_pr__res_high_po w=0.35 l=42.53
xr1_4 r1_3 div13 VSS sky130_fd_pr__res_high_po w=0.35 l=42.53
xr2_1 div13 r2_1 VSS sky130_fd_pr__res_high_po w=0.35 l=42.53
xr2_2 r2_1 r2_2 VSS sky130_fd_pr__res_high_po w=0.35 l=42.53
xr2_3 r2_2 r2_3 VSS sky130_fd_pr__res_high_po w=0.35 l=42.53
xr2_4 r2_3 div12 VSS sky130_fd_pr__res_high_po w=0.35 l=42.53
xr3_1 div12 r3_1 VSS sky130_fd_pr__res_high_po w=0.35 l=42.53
xr3_2 r3_1 r3_2 VSS sky130_fd_pr__res_high_po w=0.35 l=42.53
xr3_3 r3_2 r3_3 VSS sky130_fd_pr__res_high_po w=0.35 l=42.53
xr3_4 r3_3 div11 VSS sky130_fd_pr__res_high_po w=0.35 l=42.53
xr4_1 div11 r4_1 VSS sky130_fd_pr__res_high_po w=0.35 l=42.53
xr4_2 r4_1 r4_2 VSS sky130_fd_pr__res_high_po w=0.35 l=42.53
xr4_3 r4_2 r4_3 VSS sky130_fd_pr__res_high_po w=0.35 l=42.53
xr4_4 r4_3 div10 VSS sky130_fd_pr__res_high_po w=0.35 l=42.53
xr5_1 div10 r5_1 VSS sky130_fd_pr__res_high_po w=0.35 l=42.53
xr5_2 r5_1 r5_2 VSS sky130_fd_pr__res_high_po w=0.35 l=42.53
xr5_3 r5_2 r5_3 VSS sky130_fd_pr__res_high_po w=0.35 l=42.53
xr5_4 r5_3 fbtap VSS sky130_fd_pr__res_high_po w=0.35 l=42.53
xr6_1 fbtap r6_1 VSS sky130_fd_pr__res_high_po w=0.35 l=42.53
xr6_2 r6_1 r6_2 VSS sky130_fd_pr__res_high_po w=0.35 l=42.53
xr6_3 r6_2 r6_3 VSS sky130_fd_pr__res_high_po w=0.35 l=42.53
xr6_4 r6_3 div8 VSS sky130_fd_pr__res_high_po w=0.35 l=42.53
xr7_1 div8 r7_1 VSS sky130_fd_pr__res_high_po w=0.35 l=42.53
xr7_2 r7_1 r7_2 VSS sky130_fd_pr__res_high_po w=0.35 l=42.53
xr7_3 r7_2 r7_3 VSS sky130_fd_pr__res_high_po w=0.35 l=42.53
xr7_4 r7_3 div7 VSS sky130_fd_pr__res_high_po w=0.35 l=42.53
xr8_1 div7 r8_1 VSS sky130_fd_pr__res_high_po w=0.35 l=42.53
xr8_2 r8_1 r8_2 VSS sky130_fd_pr__res_high_po w=0.35 l=42.53
xr8_3 r8_2 r8_3 VSS sky130_fd_pr__res_high_po w=0.35 l=42.53
xr8_4 r8_3 div6 VSS sky130_fd_pr__res_high_po w=0.35 l=42.53
xr9_1 div6 r9_1 VSS sky130_fd_pr__res_high_po w=0.35 l=42.53
xr9_2 r9_1 r9_2 VSS sky130_fd_pr__res_high_po w=0.35 l=42.53
xr9_3 r9_2 r9_3 VSS sky130_fd_pr__res_high_po w=0.35 l=42.53
xr9_4 r9_3 div5 VSS sky130_fd_pr__res_high_po w=0.35 l=42.53
xr10_1 div5 r10_1 VSS sky130_fd_pr__res_high_po w=0.35 l=42.53
xr10_2 r10_1 r10_2 VSS sky130_fd_pr__res_high_po w=0.35 l=42.53
xr10_3 r10_2 r10_3 VSS sky130_fd_pr__res_high_po w=0.35 l=42.53
xr10_4 r10_3 div4 VSS sky130_fd_pr__res_high_po w=0.35 l=42.53
xr11_1 div4 r11_1 VSS sky130_fd_pr__res_high_po w=0.35 l=42.53
xr11_2 r11_1 r11_2 VSS sky130_fd_pr__res_high_po w=0.35 l=42.53
xr11_3 r11_2 r11_3 VSS sky130_fd_pr__res_high_po w=0.35 l=42.53
xr11_4 r11_3 div3 VSS sky130_fd_pr__res_high_po w=0.35 l=42.53
xr12_1 div3 r12_1 VSS sky130_fd_pr__res_high_po w=0.35 l=42.53
xr12_2 r12_1 r12_2 VSS sky130_fd_pr__res_high_po w=0.35 l=42.53
xr12_3 r12_2 r12_3 VSS sky130_fd_pr__res_high_po w=0.35 l=42.53
xr12_4 r12_3 div2 VSS sky130_fd_pr__res_high_po w=0.35 l=42.53
xr13_1 div2 r13_1 VSS sky130_fd_pr__res_high_po w=0.35 l=42.53
xr13_2 r13_1 r13_2 VSS sky130_fd_pr__res_high_po w=0.35 l=42.53
xr13_3 r13_2 r13_3 VSS sky130_fd_pr__res_high_po w=0.35 l=42.53
xr13_4 r13_3 div1 VSS sky130_fd_pr__res_high_po w=0.35 l=42.53
xr14_1 div1 r14_1 VSS sky130_fd_pr__res_high_po w=0.35 l=42.53
xr14_2 r14_1 r14_2 VSS sky130_fd_pr__res_high_po w=0.35 l=42.53
xr14_3 r14_2 r14_3 VSS sky130_fd_pr__res_high_po w=0.35 l=42.53
xr14_4 r14_3 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=42.53
.ends refbuf
