# bias_gen sink spread over corners

The first core was a weak-inversion beta multiplier with a K = 4 pair of nfet_01v8. Its sinks measured 197 nA at ss_cold, 250 nA at tt and 336 nA at ff_hot in bias_dc, which is +34% at ff_hot against the +-30% budget.

## Cause
The current of that core is n UT ln K / R. UT rises by 26% from 0 C to 70 C, and the resistor corner follows the process corner in the limits (high at ss_cold, low at ff_hot), so both terms push the same way.

## Fix
The wide device of the pair is now a single nfet_01v8_lvt beside the nfet_01v8 diode, and the resistor grows to about 390 kohm. The drop across the resistor is then mostly the threshold difference of the two kinds, which is larger at ss and smaller at ff, so it partly cancels the resistor corner. bias_dc now gives 211, 249 and 297 nA (-16%, +19%).
