# Swing run in clipping

With READY's rise delayed and the swing deck at reltol 1e-3, a 1 µs largest step and trtol 7, the swing run at ff_cold stopped on a too small timestep at 9.664 ms (`signoff sim signoff/minab.toml swing --corner ff_cold`, output stage extracted). The same deck had run through on the circuit before the delay. That moment lies in the 2.6 Vpp step, beyond the swing that the row asks for, on the flank after the output's high peak. A rerun that saved every node from 9.55 ms showed the n side recovering from clipping: over the last 3 µs nstack rose from 0.44 to 1.08 V and M32's gate from 0.5 mV to 0.17 V, while the follower's cascode node fell from 2.33 to 2.00 V. At the peak M32's gate had sat at VSS, so the n-side stack had collapsed, and it is its return that the step control could not follow.

Reruns of that deck by hand, one change each:

| Change | Result |
|---|---|
| end at 12.1 ms instead of 12.05 ms | stops at 9.664 ms again |
| largest step 0.5 µs | stops at 27.7 µs, during the search |
| reltol 1e-4 | runs through |
| trtol 1, as ngspice sets it for the co-simulation | runs through, 2.59 Vpp |

The deck now leaves trtol at 1. With it the swing bench ran through at every corner, 2.49, 2.59, 2.20, 2.59 and 2.29 Vpp at tt, ss_cold, ss_hot, ff_cold and ff_hot, in 187 to 203 s a run on a loaded machine (`signoff sim`, ff_cold by hand on its deck). The collapse of the n-side stack at a clipped peak belongs to the output stage, whose minimum-current devices hold the device at its floor only while the error amplifier keeps its range. It is left as it is here and stays a case for the redrawn output stage.
