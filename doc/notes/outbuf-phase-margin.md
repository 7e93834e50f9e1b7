# outbuf phase margin lost to the longer load

Lengthening the first-stage load from L 4 to L 8 (W 20 to 40) raised the loop gain at 0.45 V from 77 dB to 80 dB. It also lowered the phase margin in loop_out from 52 to 43 degrees at ff_hot and from 56 to 48 degrees at tt, because the mirror pole at d fell to about 1.3 MHz, and the right-half-plane zero of the 4 pF Miller capacitor was left uncancelled.

We fixed it with a res_high_po resistor (W 1, L 150, about 50 kohm) in series with the Miller capacitor, between the capacitor and its CAL switch. The resistor moves the zero into the left half plane near the output pole. loop_out then gives a worst phase margin of 66 degrees at tt, 73 degrees at ss_cold and 58 degrees at ff_hot, and 58 degrees at ff, 1.62 V, 70 C. A resistor of half that length gave only 51 degrees at ff_hot.

## Margin raised past 68 degrees

That design left loop_out at 58.0 to 59.4 degrees at every hot corner and crossing (ff_hot 59.4, fs_hot 58.9, ff, 1.62 V, 70 C 58.4, fs, 1.62 V, 70 C 58.0), which was the thinnest margin among the binding rows. The new output device (W 432 L 1, see the note on low-code headroom) has the same gate area as the old one, so it moved the margin by only about 3 degrees. The crossover had to come down relative to the output pole, which is set by the 3 uA second stage into 10 pF.

We raised the Miller capacitor and kept the 50 kohm resistor. loop_out with the new stages gave these worst figures over ff_hot, fs_hot and both hot 1.62 V crossings:

| Miller capacitor | Worst phase margin | Where | Unity-gain frequency there |
|---|---|---|---|
| 45 x 45 um, about 4 pF | 60.9 deg | fs, 1.62 V, 70 C | 313 kHz |
| 50 x 50 um, about 5 pF | 68.4 deg | fs, 1.62 V, 70 C | 267 kHz |
| 55 x 55 um, about 6 pF | 74.5 deg | fs, 1.62 V, 70 C | 228 kHz |

The 6 pF capacitor is used. Over all twelve corners and crossings loop_out now gives 74.5 to 88.3 degrees, and the code step of settle takes 5.3 to 10.6 us (10.6 us at fs, 1.62 V, 0 C, against 20 us). The capacitor is switched out in calibration, so the comparator does not see it.

With the resistor typed at a tenth of its length (the planted fault), loop_out gives 59.5 degrees at fs_hot, 59.7 at ff_hot, 64.1 at tt and 67.5 at ss_cold. The slip now costs about 17 degrees but no longer falls below 55 degrees at a corner of the configuration.
