* SUPPLY, CLOCK AND RESET
* The DAC's supply ramps from zero at time 0. Clock and reset come from the SoC through 1 kohm and
* one kit buffer each, on the supply given to clock_drivers.
.param tramp=100u trst=150u tclk=30.517578u edge=5n
vsupply vdd_src 0 pwl(0 0 {tramp} {vdd})
rsupply vdd_src vdd 2
vclk clk_src 0 pulse(0 {vdd} 5u {edge} {edge} {tclk/2-edge} {tclk})
vrst rst_src 0 pwl(0 0 {trst} 0 {trst+edge} {vdd})

.subckt clock_drivers clk_src rst_src clk rst_n supply
rclk clk_src clk_in 1k
rrst rst_src rst_in 1k
xbclk clk_in 0 0 supply supply clk sky130_fd_sc_hd__buf_1
xbrst rst_in 0 0 supply supply rst_n sky130_fd_sc_hd__buf_1
.ends clock_drivers
