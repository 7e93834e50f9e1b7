# refbuf gain against the reference as built

refbuf was first divided for VREF = 0.50 V (nine units, tap five up). The reference as built gives 0.572 V at tt, so the first system run at tt had VTOP at 1.031 V and an LSB of 4.03 mV instead of 3.52 mV.

## Cause
The 5T-PMOS core was sized for the lowest worst-case TC over the corners, which put VREF at 0.572 V. Lengthening the zero-VGS devices to bring it to 0.50 V would break the minimum-L rule that the reference's start-up rests on.

## Fix
The divider has eleven units with the tap seven up, so VTOP = 11/7 VREF, 0.899 V at tt. The divider is now 2.4 Mohm, which also brings its current at ff within the 0.5 uA budget.
