* CALIBRATION LOGIC
* cal_ctrl in Icarus through d_cosim. Each output passes a dac_bridge and one kit buffer on the DAC's
* supply, and DIG, the clock, reset and PD enter through an adc_bridge.
aadc [clk rst_n dig pd] [clk_d rst_d dig_d pd_d] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p
actl [clk_d rst_d dig_d pd_d] [trim4_d trim3_d trim2_d trim1_d trim0_d cal_d dig_en_d kick_d ready_d] logic
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cal_ctrl.vvp"] delay=100p
adac [trim4_d trim3_d trim2_d trim1_d trim0_d cal_d dig_en_d kick_d ready_d] [trim4_l trim3_l trim2_l trim1_l trim0_l cal_l dig_en_l kick_l ready_l] from_logic
.model from_logic dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise={edge} t_fall={edge}
xbt4 trim4_l 0 0 vdd vdd trim4 sky130_fd_sc_hd__buf_1
xbt3 trim3_l 0 0 vdd vdd trim3 sky130_fd_sc_hd__buf_1
xbt2 trim2_l 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_1
xbt1 trim1_l 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_1
xbt0 trim0_l 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_1
xbcal cal_l 0 0 vdd vdd cal sky130_fd_sc_hd__buf_1
xben dig_en_l 0 0 vdd vdd dig_en sky130_fd_sc_hd__buf_1
xbkick kick_l 0 0 vdd vdd kick sky130_fd_sc_hd__buf_1
xbready ready_l 0 0 vdd vdd ready sky130_fd_sc_hd__buf_1
cready ready 0 5f
