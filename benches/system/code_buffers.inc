* SOC DRIVERS
* Each code pin is driven from its source through 1 kohm and one kit buffer on the drivers' supply.
.subckt code_drivers c7_src c6_src c5_src c4_src c3_src c2_src c1_src c0_src
+ code7 code6 code5 code4 code3 code2 code1 code0 supply
rc7 c7_src c7_in 1k
rc6 c6_src c6_in 1k
rc5 c5_src c5_in 1k
rc4 c4_src c4_in 1k
rc3 c3_src c3_in 1k
rc2 c2_src c2_in 1k
rc1 c1_src c1_in 1k
rc0 c0_src c0_in 1k
xbc7 c7_in 0 0 supply supply code7 sky130_fd_sc_hd__buf_1
xbc6 c6_in 0 0 supply supply code6 sky130_fd_sc_hd__buf_1
xbc5 c5_in 0 0 supply supply code5 sky130_fd_sc_hd__buf_1
xbc4 c4_in 0 0 supply supply code4 sky130_fd_sc_hd__buf_1
xbc3 c3_in 0 0 supply supply code3 sky130_fd_sc_hd__buf_1
xbc2 c2_in 0 0 supply supply code2 sky130_fd_sc_hd__buf_1
xbc1 c1_in 0 0 supply supply code1 sky130_fd_sc_hd__buf_1
xbc0 c0_in 0 0 supply supply code0 sky130_fd_sc_hd__buf_1
.ends code_drivers
