# Operating point of the small-signal benches

In the first whole run after the READY clamp was added, the ac, noise, psrr and offset benches found no operating point at tt and ff_cold. Dynamic and true gmin stepping and source stepping failed, and ngspice's transient fallback then stopped with a timestep too small, so those rows had no figure. The other corners converged only after gmin stepping.

The benches share benches/fixed_code.inc, which now sets `.nodeset` values on OUT, the summing node, READY, both output gates, both stack nodes and the tails. The values are the tt operating point, written relative to VDD where the node follows it. With them the ac bench converges without gmin stepping at tt and ff_cold (schematic, `signoff sim`).
