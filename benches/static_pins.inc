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
