* CODE PINS
* Bit k of the voltage on node code, through the SoC's kit buffers.
bc7 c7_src 0 v = {vdd} * (floor(v(code) / 128 + 1e-6) - 2 * floor(v(code) / 256 + 1e-6))
bc6 c6_src 0 v = {vdd} * (floor(v(code) / 64 + 1e-6) - 2 * floor(v(code) / 128 + 1e-6))
bc5 c5_src 0 v = {vdd} * (floor(v(code) / 32 + 1e-6) - 2 * floor(v(code) / 64 + 1e-6))
bc4 c4_src 0 v = {vdd} * (floor(v(code) / 16 + 1e-6) - 2 * floor(v(code) / 32 + 1e-6))
bc3 c3_src 0 v = {vdd} * (floor(v(code) / 8 + 1e-6) - 2 * floor(v(code) / 16 + 1e-6))
bc2 c2_src 0 v = {vdd} * (floor(v(code) / 4 + 1e-6) - 2 * floor(v(code) / 8 + 1e-6))
bc1 c1_src 0 v = {vdd} * (floor(v(code) / 2 + 1e-6) - 2 * floor(v(code) / 4 + 1e-6))
bc0 c0_src 0 v = {vdd} * (floor(v(code) + 1e-6) - 2 * floor(v(code) / 2 + 1e-6))
.include code_buffers.inc
xcode c7_src c6_src c5_src c4_src c3_src c2_src c1_src c0_src code7 code6 code5 code4 code3 code2 code1 code0 vdd
+ code_drivers
.include fixed_levels.inc
