# bias_gen start-up at ss_cold

The first start-up branch sensed the core with a PMOS mirror of PG pulling SX up against the zero-VGS leakage of an lvt NMOS. On the ss_cold ramp, NB stayed near 60 mV until about 0.6 ms and the core only reached its operating point near 1 ms, which also delayed the reference's kick.

## Cause
In the zero-current state PG is not at VDD but one subthreshold diode drop below it, so the PG mirror still sourced more than the leakage of the NMOS pull-down. SX went high, and the injector stayed off. The core then started only through its own positive feedback from leakage currents into the large gate capacitance of NB.

## Fix
SX is now pulled up by the zero-VGS leakage of a long pfet_01v8_lvt and lifted by a 32 fF MIM capacitor from VDD during the ramp. An NMOS mirror of NB (50 nA) pulls it down once the core runs, and SX drives an NMOS injector on PG. NB now reaches 95% of its final value 51 to 68 us after the ramp starts at every corner (vref_ramp, t_bias_us), and the branch's static current is the pull-up leakage, below 2 pA at ff_hot.
