# outbuf loop gain at 28 mV

The loop gain at a 28 mV input is 33.7 dB at tt, 35.9 dB at ss_cold, 28.4 dB at ff_hot and 22.8 dB at ff, 1.62 V, 70 C (loop_out). The budget is 36 dB, so it is still open.

Two effects combine. The output NMOS is in triode at 28 mV and gives a stage gain of 0.76 to 1.0, not the 1.5 expected from weak-inversion theory. At ff_hot the pair on the x side has only 185 mV of VSD, so its gds rises to 194 nS against 43 nS at mid scale, and the first stage gives 30.7 dB instead of 37.7 dB.

The output error at 28 mV moves by about 0.7 mV from its mid-scale value at ff_hot (outbuf_dc), which the inl bench must judge. The options not yet tried are a wider load to lower the VGS at d, and a narrower pair at the cost of tail VSD at ss_cold (175 mV now, against 150 mV).
