anistringdac full-scale output noise, code 255, 1 Hz to 100 kHz
.include ../../ip/anistringdac.sp
.include static_pins.inc

* The supply is the noise analysis's nominal input; only the output noise is read.
vdd vdd 0 {vdd} ac 1
vcode code 0 255
xdut vdd 0 code7 code6 code5 code4 code3 code2 code1 code0 out high low low low low low low low dig low anistringdac
cload out 0 10p
cdig dig 0 2f

.control
noise v(out) vdd dec 20 1 100k
setplot noise2
let noise_uvrms = onoise_total * 1e6
print noise_uvrms
setplot noise1
wrdata noise.txt onoise_spectrum
let density_1k = onoise_spectrum[60]
print density_1k
.endc
.end
