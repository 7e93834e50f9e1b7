# outbuf phase margin lost to the longer load

Lengthening the first-stage load from L 4 to L 8 (W 20 to 40) raised the loop gain at 0.45 V from 77 dB to 80 dB. It also lowered the phase margin in loop_out from 52 to 43 degrees at ff_hot and from 56 to 48 degrees at tt, because the mirror pole at d fell to about 1.3 MHz, and the right-half-plane zero of the 4 pF Miller capacitor was left uncancelled.

We fixed it with a res_high_po resistor (W 1, L 150, about 50 kohm) in series with the Miller capacitor, between the capacitor and its CAL switch. The resistor moves the zero into the left half plane near the output pole. loop_out then gives a worst phase margin of 66 degrees at tt, 73 degrees at ss_cold and 58 degrees at ff_hot, and 58 degrees at ff, 1.62 V, 70 C. A resistor of half that length gave only 51 degrees at ff_hot.
