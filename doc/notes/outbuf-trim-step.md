# outbuf trim step too large

The first trim DAC used units of W 1, L 4 against bias units of W 2, L 1, which should give 1/8 of a bias unit. outbuf_cal measured a step of 1.30 mV at tt, against 0.8 mV. The longer device carries more than the W/L ratio predicts, because the threshold of pfet_01v8 depends on L. At ff_hot the MSB source carried 86 nA instead of the intended 56 nA.

We set the unit length by simulation. L 6.5 gave 0.71 mV, and L 5.9 gives 0.796, 0.800 and 0.814 mV at tt, ss_cold and ff_hot. The step hardly moves over the corners.

The step across the major carry (code 15 to 16) has a sigma of 0.20 mV in 20 mismatch runs at tt, with the worst run at 1.36 mV. This is at the 0.2 mV trim DNL line of the calibration budget, so the units may need more area.
