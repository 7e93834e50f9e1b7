* FIXED PINS
* High and low levels for TRIM at its reset code and for CAL, DIG_EN and KICK off
xbhigh vdd 0 0 vdd vdd high sky130_fd_sc_hd__buf_1
xblow 0 0 0 vdd vdd low sky130_fd_sc_hd__buf_1
