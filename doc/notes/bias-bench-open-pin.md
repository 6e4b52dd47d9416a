# Bias bench with the reference pin open

The bias bench found its operating point only through ngspice's transient fallback at three corners and through gmin stepping at three more. Its copy with the IREF pin open was the cause: cold, the pin is held only by femtoamps of junction leakage, and Newton does not settle it from any start tried.

The open pin now has 100 GΩ to VDD on the bench, at most 36 pA, into the pin, so no copy of the reference conducts. With `.nodeset` on the reference nodes and 2000 Newton iterations the bench converges directly at all nine corners that run it (`signoff sim` at each corner of signoff/minab.toml and signoff/crossings.toml), with the same operating-point currents, and READY with the pin open stays at the level of leakage. A leak to VSS instead still needed gmin stepping at ss_cold_high.
