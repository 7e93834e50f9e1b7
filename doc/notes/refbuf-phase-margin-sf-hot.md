# refbuf phase margin at sf, hot

loop_ref read 63.0 degrees at sf, 1.98 V, 70 C with low R and C in one of three mismatch runs (65.4 and 66.0 in the others), against 65 degrees wanted.

## Cause
About 24 degrees are lost near the 0.43 MHz crossover to the output pole that the string's distributed RC load makes with xm9.

## Fix
About 100 kohm of res_high_po in series with the 1 pF Miller capacitor puts a left-half-plane zero near 2 MHz, which does not depend on the divider's tap. loop_ref then reads 82.9 to 84.7 degrees at the five corners and 78.9 to 80.5 degrees in three runs at sf_hot, with gain and crossover unchanged (schematic, `signoff sim ... loop_ref`, block runs). A feedforward capacitor across the divider reached 72.7 degrees but raised the crossover and depends on the tap, and a 1.5 pF Miller capacitor gave 71.4 degrees.
