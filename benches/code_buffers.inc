* SOC DRIVERS
rc7 c7_src c7_in 1k
rc6 c6_src c6_in 1k
rc5 c5_src c5_in 1k
rc4 c4_src c4_in 1k
rc3 c3_src c3_in 1k
rc2 c2_src c2_in 1k
rc1 c1_src c1_in 1k
rc0 c0_src c0_in 1k
xbc7 c7_in 0 0 vdd vdd code7 sky130_fd_sc_hd__buf_1
xbc6 c6_in 0 0 vdd vdd code6 sky130_fd_sc_hd__buf_1
xbc5 c5_in 0 0 vdd vdd code5 sky130_fd_sc_hd__buf_1
xbc4 c4_in 0 0 vdd vdd code4 sky130_fd_sc_hd__buf_1
xbc3 c3_in 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_1
xbc2 c2_in 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_1
xbc1 c1_in 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_1
xbc0 c0_in 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_1

.include fixed_levels.inc
