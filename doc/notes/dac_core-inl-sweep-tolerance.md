# dac_core: core INL sweep stops short of its operating points

The core bench sweeps the code with `.dc` through the extracted core, with the code pins driven through kit buffers. Its first run at tt read an endpoint INL of 0.136 LSB at code 163. The error was zero to 0.001 LSB at almost every code and jumped at isolated codes (0.098 LSB at 127 and 172, 0.136 LSB at 163), and the operating point at code 127 differed from the sweep point by 397 uV.

## Cause
At the default RELTOL of 1e-3 a sweep point is accepted once its node voltages change by less than about 1 mV, which is a quarter of an LSB at a 1.04 V span. Where a code change moves many tree nodes at once, Newton's method stopped on a point short of the solution.

## Fix
We set `reltol=1e-5 vntol=1n`. A tolerance of 10 uV is 0.0025 LSB, and the sweep then agrees with operating points at codes 8, 127, 128 and 247 within 3e-6 uV at tt, ss_cold and ff_hot.

With the tighter tolerance the KLU solver sent most sweep points into dynamic gmin stepping (160 of 240 at tt and 105 at ff_hot, none at ss_cold), and a run took up to 200 s. Raising `itl2` to 400 did not stop it. The default Sparse solver needs no gmin stepping at any of the three corners, so the bench leaves KLU out. A run then takes 77 to 103 CPU-seconds.

- The bench prints `sweep_err_uv`, the largest difference between the sweep and those four operating points, so a sweep that stops short is seen in every run.
- Shown by the core bench of `signoff/dac_core.toml` at tt, ss_cold and ff_hot on the extracted core, without mismatch.
- A deck run by hand outside `signoff` must be given the start-up file's `ngbehavior=hsa`. Without it the kit's scale option is not applied and the devices are simulated a million times too large, which converges quite differently.
