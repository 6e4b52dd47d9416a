# Operating point of the small-signal benches

In the first whole run after the READY clamp was added, the ac, noise, psrr and offset benches found no operating point at tt and ff_cold. Dynamic and true gmin stepping and source stepping failed, ngspice's transient fallback stopped with a timestep too small, and those rows had no figure. A `.nodeset` on the loop's main nodes in benches/fixed_code.inc mended tt and ff_cold but broke ss_cold, and with the output stage extracted ff_cold failed again. Node voltages ended as NaN, and a transient operating point with a supply ramp settled once with READY low and the loop open.

Removing the two clamp transistors from a copy let gmin stepping complete, so the clamps were the cause. At 2/0.45 and 4/0.45 µm they switched the output gates so hard that each continuation step jumped. They are now 0.5/2 and 1/2 µm, still several times the follower currents, and the noref bench still draws at most 23 µA from VDD with IREF absent (`signoff sim`, ff_cold, output stage extracted). The small-signal benches also give Newton 20000 iterations before gmin stepping, through an `.options` line in benches/fixed_code.inc, and keep the nodesets except those inside the input stage. With both changes the operating point of the ac bench converges at all five corners on the extracted core (`signoff sim`). The long Newton budget stays out of the other benches, because the loop bench repeats its operating point and ran three times slower with it.

These benches no longer end a supply ramp nor rely on stepping: they start Newton from nodesets on every node but the tails, as "Newton operating point of the small-signal benches" describes.
