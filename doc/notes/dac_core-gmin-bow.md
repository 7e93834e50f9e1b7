# dac_core: tree error set by the simulator's GMIN

The first core_dc runs gave a tree error (leak_lsb) of 0.011 LSB at tt, ss_cold and ff_hot alike. The taps bowed upwards by up to 44 uV at mid scale, while the string alone came out exact to picovolts.

A figure that does not move between 0 C and 70 C is not junction or channel leakage. The operating point showed 1.1 pA in each PMOS junction and 0.52 pA in each NMOS junction at ss_cold, which is exactly the default GMIN of 1e-12 S times the reverse bias. ngspice places GMIN across every junction, and the tree has about 2000 of them, so each tap sees a few picoamperes of injected current and the 64R mid-tap impedance turns it into a bow.

We set `gmin=1e-15` in core_dc. The tree error then reads 1e-5 LSB at tt and ss_cold and 0.0012 LSB at ff_hot, which is the real leakage, well inside the 0.05 LSB budget.

- Benches that measure INL through the tree (inl, system) should also lower GMIN, or they will carry a 0.01 LSB bow that the silicon does not have.
- Shown by core_dc at tt, ss_cold and ff_hot, before and after the option.
