vref_5t line regulation, kick released, supply swept downward

* SUPPLY AND PINS
vsup VDD 0 {vdd}
vkick kick_src 0 0
rkick kick_src kick 10k
vpd pd_src 0 0
rpd pd_src pd 10k

* DEVICE UNDER TEST
xref VDD 0 vref kick ibn_kick pd vref_5t

.control
save v(vref)
dc vsup 1.98 1.0 -0.02
wrdata vref_line.txt v(vref)
.endc
.end
