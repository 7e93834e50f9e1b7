.subckt vref_5t VDD VSS VREF KICK IBN_KICK PD

* power-down header
xhd vs PD VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ about 5 mV at the 7 uA of fs_hot

* zero-VGS current source
xm3a n1 vs vs vs sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ the 3-5 um bin leaks most per square at sf_cold, 55 pA there
xm3b n1 vs vs vs sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3c n1 vs vs vs sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3d n1 vs vs vs sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3e n1 vs vs vs sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3f n1 vs vs vs sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3g n1 vs vs vs sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3h n1 vs vs vs sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3i n1 vs vs vs sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3j n1 vs vs vs sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cascode
xm4 VREF n2 n1 n1 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ wide and short, so its small VSG leaves xm2 its VSD at fs, 1.62 V

* output diode
* The 10 : 19 ratio to xm3 balances the box TC between the ff and fs processes, whose
* curvature at 70 C sets the worst case.
xm5a VSS VSS VREF VREF sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm5b VSS VSS VREF VREF sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm5c VSS VSS VREF VREF sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm5d VSS VSS VREF VREF sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm5e VSS VSS VREF VREF sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm5f VSS VSS VREF VREF sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm5g VSS VSS VREF VREF sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm5h VSS VSS VREF VREF sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm5i VSS VSS VREF VREF sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm5j VSS VSS VREF VREF sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm5k VSS VSS VREF VREF sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm5l VSS VSS VREF VREF sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm5m VSS VSS VREF VREF sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm5n VSS VSS VREF VREF sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm5o VSS VSS VREF VREF sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm5p VSS VSS VREF VREF sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm5q VSS VSS VREF VREF sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm5r VSS VSS VREF VREF sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm5s VSS VSS VREF VREF sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* regulation loop
* The loop holds the VSD of xm3, and the DIBL of xm2 and xm3 sets the line regulation. The thesis
* on an evolutionary design tool for ultra-low-power CMOS voltage references (section 3.1,
* Table 3.2) sizes this reference with L up to 6.6 um at about 8 pA, far too slow a start-up here.
xm1 n2 n1 vs vs sky130_fd_pr__pfet_01v8 w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ low VSG, which leaves xm4 its VSD at fs, 1.62 V
xm2 VSS n2 n2 n2 sky130_fd_pr__pfet_01v8_lvt w=8 l=0.4 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ L 0.4 for less DIBL, 8 um to keep its current at sf_cold
* The layout adds metal plates from n2 to n1 (about 9 fF) and to vs (about 2.4 fF), which this
* schematic leaves out. They stop xm1 charging n2 past its final value as the supply ramp ends.

* start-up kick
* While KICK is high the IBN_KICK sink runs through xkd, xko mirrors it, and xkv passes it into
* VREF, so VREF sits above its final value and settles from above once KICK falls. The loop
* settles during the kick with xm4 at its own current. Fed into n1 instead, the kick ran through
* xm4, whose VSG then fell by about 0.3 V at the release and pulled n2 below its final value
* through xm4's gate; at 1.98 V, sf, 0 C that left VREF 9 mV low for half a millisecond. xkv is
* an NMOS so that the junction on VREF faces VSS, whose ngspice gmin current does not move
* with the supply.
xkd kg kg vs vs sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkn kg KICK IBN_KICK VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkp kg KICK vs vs sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xko kd kg vs vs sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkv kd KICK VREF VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down clamps
* With vs and VREF held at VSS, n1 and n2 fall through xm3, xm4 and xm2, and the kick has no supply.
xpv VREF PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xps vs PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends
