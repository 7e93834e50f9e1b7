vref_5t temperature coefficient, kick released

* SUPPLY AND PINS
* KICK and PD are held low through 10 kohm, and IBN_KICK is left open as it is with the kick released.
vsup VDD 0 {vdd}
vkick kick_src 0 0
rkick kick_src kick 10k
vpd pd_src 0 0
rpd pd_src pd 10k

* DEVICE UNDER TEST
vref_supply VDD vdd_ref 0
xref vdd_ref 0 vref kick ibn_kick pd vref_5t

.control
save v(vref) i(vref_supply)

* CORNER TEMPERATURE
op
let vref_v = v(vref)
let iref_na = i(vref_supply) * 1e9
print vref_v iref_na

* TEMPERATURE SWEEP
dc temp 0 70 1
wrdata vref_tc.txt v(vref)
.endc
.end
