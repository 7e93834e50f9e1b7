.subckt bias_gen VDD VSS IBN_REF IBN_OUT IBN_KICK PD

* PMOS mirror
xp1 nb pg VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ gm/ID 17 at 250 nA, L 2 for mirror gain
xp2 pg pg VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* beta multiplier
* xn2 is lvt against the regular xn1. Their threshold difference falls from ss to ff as the
* resistor does, which holds the sinks to -16 %/+19 % where a K = 4 pair gave -21 %/+34 %.
xn1 nb nb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ gm/ID 20 at 250 nA, L 4 for sink output resistance
xn2 pg nb rs VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* 390 kohm degeneration
* 24 units of 50 um in place of 4 of 300 um keep the block about as tall as it is wide. The 20
* extra contact heads add about 6 kohm, which lowers the sinks by 2%.
xr1 rs r1 VSS sky130_fd_pr__res_high_po w=1 l=50
xr2 r1 r2 VSS sky130_fd_pr__res_high_po w=1 l=50
xr3 r2 r3 VSS sky130_fd_pr__res_high_po w=1 l=50
xr4 r3 r4 VSS sky130_fd_pr__res_high_po w=1 l=50
xr5 r4 r5 VSS sky130_fd_pr__res_high_po w=1 l=50
xr6 r5 r6 VSS sky130_fd_pr__res_high_po w=1 l=50
xr7 r6 r7 VSS sky130_fd_pr__res_high_po w=1 l=50
xr8 r7 r8 VSS sky130_fd_pr__res_high_po w=1 l=50
xr9 r8 r9 VSS sky130_fd_pr__res_high_po w=1 l=50
xr10 r9 r10 VSS sky130_fd_pr__res_high_po w=1 l=50
xr11 r10 r11 VSS sky130_fd_pr__res_high_po w=1 l=50
xr12 r11 r12 VSS sky130_fd_pr__res_high_po w=1 l=50
xr13 r12 r13 VSS sky130_fd_pr__res_high_po w=1 l=50
xr14 r13 r14 VSS sky130_fd_pr__res_high_po w=1 l=50
xr15 r14 r15 VSS sky130_fd_pr__res_high_po w=1 l=50
xr16 r15 r16 VSS sky130_fd_pr__res_high_po w=1 l=50
xr17 r16 r17 VSS sky130_fd_pr__res_high_po w=1 l=50
xr18 r17 r18 VSS sky130_fd_pr__res_high_po w=1 l=50
xr19 r18 r19 VSS sky130_fd_pr__res_high_po w=1 l=50
xr20 r19 r20 VSS sky130_fd_pr__res_high_po w=1 l=50
xr21 r20 r21 VSS sky130_fd_pr__res_high_po w=1 l=50
xr22 r21 r22 VSS sky130_fd_pr__res_high_po w=1 l=50
xr23 r22 r23 VSS sky130_fd_pr__res_high_po w=1 l=50
xr24 r23 VSS VSS sky130_fd_pr__res_high_po w=1 l=50

* start-up
* The MIM capacitor lifts SX with the supply ramp, so xs3 pulls PG low at once. Once NB is up,
* xs2 holds SX low. The zero-VGS leakage of xs1 keeps SX high in any zero-current state.
xs1 sx VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs2 sx nb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ 50 nA against the leakage of xs1
xs3 pg sx sxs VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs4 sxs pdb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ wide, so xs3 alone sets the kick
xcs VDD sx sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* POWER-DOWN
* In PD, SX is held high and xs4 opens xs3's path, so no current flows against the PG pull-up
* and the start-up fires again when PDB rises.
xpd_n pdb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ local PDB inverter, L 0.5 against leakage at hot corners
xpd_p pdb PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpg pg pdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ mirror off, L 1 for little leakage in use
xnb nb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ sinks off
xsx sx pdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ start-up armed

* 250 nA sinks
xk1 IBN_REF nb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xk2 IBN_OUT nb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xk3 IBN_KICK nb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends
