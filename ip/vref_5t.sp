.subckt vref_5t VDD VSS VREF KICK IBN_KICK

* zero-VGS current source
xm3a n1 VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 16 um of zero-VGS lvt, L 0.35 for start-up speed
xm3b n1 VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3c n1 VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3d n1 VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cascode
xm4 VREF n2 n1 n1 sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output diode
* Eleven copies of the 3-5 um bin keep the width ratio to xm3 clean. The ratio 2.75 puts
* the box TC near its minimum between the ss and ff corners, not at tt alone.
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

* regulation loop
xm1 n2 n1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2 VSS n2 n2 n2 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* start-up kick
* While KICK is high the IBN_KICK sink runs through xkd and xko drives VREF above its
* final value, so VREF settles from above. With KICK low xkp parks kg at VDD and xko leaks
* as a zero-VGS pfet_01v8, far below the reference's own current.
xkd kg kg VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkn kg KICK IBN_KICK VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkp kg KICK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xko VREF kg VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire load
cw1 VREF VSS 5f
cw2 n1 VSS 2f
cw3 n2 VSS 2f
.ends
