# INL bench: a DC sweep of the codes is too slow

The first inl bench swept the code with `.dc` through the whole circuit. Every one of the 240 points needed dynamic gmin stepping, about 1.7 s each, so one sample took about 7 minutes against the plan's 20 s. Separate operating points per code were no faster, and `itl1`, `itl2`, `abstol`, `vntol` and `rshunt` did not remove the gmin stepping.

## Cause
Newton's method does not converge from the neighbouring code's solution in this circuit. Each block alone (outbuf with ideal sources, refbuf with the string) already needs gmin stepping for its operating point, so this is not the tree.

## Fix
The bench steps the codes in a transient, one code every 4 us from pulse sources that count in binary, and samples each code 3.8 us after it was set. With a 4 us maximum step the sampled codes were up to 0.3 mV off their operating points, which is 0.08 LSB. With a 0.5 us maximum step and GMIN lowered to 1e-15 they agree within about 50 uV. A sample then takes about 3.5 minutes at tt, well over the plan's 20 s, which the CI time carries.
