.subckt outbuf VDD VSS TAP MID OUT FB IBN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CAL PD

* BIAS
* 250 nA from bias_gen, eight 2/1 units at 31 nA each, weak to moderate inversion
xmb IBN IBN VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=8 ad=4.64 as=4.64 pd=36.6 ps=36.6  $ W 2 fingers, since wider ones raise VSG and with it the trim current
* tail, 32 units for 1 uA
xm5 tail IBN VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=1 nf=32 ad=18.6 as=18.6 pd=146.6 ps=146.6

* FIRST STAGE
* pair, n-well on VDD, 7.8 nA/um and gm/ID near 18. L 8 adds about 40 mV of VSG over L 4 for the
* pair's VSD at code 8, and the tail keeps 0.15 V at code 247.
xm1 x inp tail VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=8 nf=16 ad=18.6 as=18.6 pd=137 ps=137
xm2 d inn tail VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=8 nf=16 ad=18.6 as=18.6 pd=137 ps=137
* load, 6.3 nA/um at L 4, gm/ID 27, so d sits near 0.34 V at tt, low enough for the pair at code 8
xm3 d d VSS VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=4 nf=8 ad=23.2 as=23.2 pd=164.6 ps=164.6
xm4 x d VSS VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=4 nf=8 ad=23.2 as=23.2 pd=164.6 ps=164.6

* SECOND STAGE
* 6.9 nA/um at L 1, VGS 0.33 V at tt, just under the load, so x at code 8 stays near d. The short L
* keeps the gate area, which sets the comparator's decision time and the second pole, at the
* cost of gm/gds 70.
xm6 OUT x VSS VSS sky130_fd_pr__nfet_01v8_lvt w=432 l=1 nf=24 ad=125.3 as=125.3 pd=877.9 ps=877.9  $ W 18 fingers, half the devices that the extraction simulates
* 96 units for 3 uA, 0.3 V/us into 10 pF
xm7 OUT IBN VDD VDD sky130_fd_pr__pfet_01v8 w=192 l=1 nf=96 ad=55.7 as=55.7 pd=440 ps=440

* MILLER CAPACITOR
* about 6 pF for 74 degrees or more at every corner, with about 50 kohm in series for a
* left-half-plane zero near the output pole
xcc ccb OUT sky130_fd_pr__cap_mim_m3_1 w=55 l=55
xrz ccb rz VSS sky130_fd_pr__res_high_po w=1 l=150
xsc1 x calb rz VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsc2 ccb CAL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* OUTPUT CLAMPS
* While CAL is high these feed the first stage's spare current into OUT once OUT
* falls to about one VGS or rises to about VDD less one VSG, so x never parks far
* from balance and a small overdrive after a large one still decides within a
* clock period. Each clamp is the top device of a two-diode replica at a few nA.
xtl vbl IBN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=5.9 ad=0.29 as=0.29 pd=2.58 ps=2.58
* W 3.3 keeps vml level with x, so the lower clamp stays off while x is near balance
xdl1 vbl vbl vml VSS sky130_fd_pr__nfet_01v8_lvt w=3.3 l=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
xdl2 vml vml VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.3 l=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
xcl cl vbl OUT VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsl x CAL cl VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* about 6 nA, 1/95 of a load device
xth vbh d VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdh1 vmh vmh VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdh2 vbh vbh vmh VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xch ch vbh OUT VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsh x CAL ch VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* INPUT SWITCHES
* positive input from TAP, or from MID while CAL is high
xsp1n TAP calb inp VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp1p TAP CAL inp VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp2n MID CAL inp VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp2p MID calb inp VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* negative input from FB, or from MID while CAL is high
xsn1n FB calb inn VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn1p FB CAL inn VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsn2n MID CAL inn VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn2p MID calb inn VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* TRIM DAC
* unit W 1 L 5.9 at about 3.6 nA, so 2 Iu / gm1 is near 0.8 mV
* TRIMk high steers its units into x, which lowers the offset
xt4 t4 IBN VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=5.9 nf=16 ad=4.64 as=4.64 pd=41.3 ps=41.3
xs4l t4 TRIM4 x VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs4r t4 trimb4 d VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xt3 t3 IBN VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=5.9 nf=8 ad=2.32 as=2.32 pd=20.6 ps=20.6
xs3l t3 TRIM3 x VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs3r t3 trimb3 d VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xt2 t2 IBN VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5.9 nf=4 ad=1.16 as=1.16 pd=10.3 ps=10.3
xs2l t2 TRIM2 x VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs2r t2 trimb2 d VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xt1 t1 IBN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=5.9 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16
xs1l t1 TRIM1 x VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs1r t1 trimb1 d VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xt0 t0 IBN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=5.9 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0l t0 TRIM0 x VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs0r t0 trimb0 d VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* half step, into d only while CAL is high, so the search ends centred on zero
xtc tc IBN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=5.9 ad=0.29 as=0.29 pd=2.58 ps=2.58
xscl tc CAL d VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xscr tc calb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* CONTROL INVERTERS
* L 0.5 against the off device's leakage at hot corners, as in the PD inverters. calb's inverter is
* widened to keep its edges into the switches (99 and 119 ps at tt, against 94 and 109 ps at L 0.15).
* Each trimb drives one switch gate and is left with edges of 40 and 66 ps.
xic_n calb CAL VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xic_p calb CAL VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.6 ps=10.6
xi4_n trimb4 TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi4_p trimb4 TRIM4 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi3_n trimb3 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi3_p trimb3 TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi2_n trimb2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2_p trimb2 TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi1_n trimb1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi1_p trimb1 TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi0_n trimb0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi0_p trimb0 TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* POWER-DOWN
* The logic holds TRIM through PD, so only the bias, the second stage and OUT are switched here.
xpd_n pdb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ local PDB inverter, L 0.5 against leakage at hot corners
xpd_p pdb PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpi IBN pdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ tail, output source and trim off
xpx x PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ xm6 off, L 1 for little leakage from x
xpout OUT PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ OUT to VSS, 10 pF within microseconds
.ends outbuf
