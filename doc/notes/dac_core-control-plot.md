# dac_core: running worst lost between analyses

When core_dc gained a first operating point for the unit spread, the leakage loop stopped with `vector leak is not available`. A vector made with `let` belongs to the plot that is current at the time, and each `op` after `reset` opens a new plot, so the running worst made in the first operating point's plot could no longer be read.

We now call `setplot const` before the running worst is made. Vectors in the const plot can be read from every later plot. The same rule is why refbuf_dc and loop_ref read the voltage-injection sweep back as `ac1.tv`, and the order of their analyses must be kept.

Shown by core_dc at tt.
