# Operating point of the offset bench at mismatch samples

The offset bench reads the output after 25 to 30 µs of a transient that starts from an operating point of the whole circuit at the fixed start code. In the whole run of the circuit with READY's hysteresis and the comparator's cut in the source, that operating point failed at 5 of 10 mismatch samples at tt: dynamic gmin stepping, true gmin stepping and source stepping each failed, and the transient fallback stopped on "trouble with node ref". Nodesets on the detector's latch nodes (SUPPLYLOW and REFLOW at 0, READYNOR at VDD, READYB at 0) changed nothing, and a nodeset of SENSE at 0 cured one sample but not the next. With the comparator's cut in the drain, 3 of the 10 samples still failed (1, 2 and 10).

The bench now powers the circuit up instead. Its control section turns the supply into a 2 µs ramp from 0 V with ngspice's alter before the transient, so the operating point is that of a dead circuit, and the other benches that share the fixture keep their operating point at the full supply. Rerun by hand from the folders that `signoff sim` wrote, samples 3 to 9 gave the same offset as with the operating point, within 0.5 µV, and samples 1, 2 and 10 now run. `signoff sim signoff/minab.toml offset --corner tt --samples 10` then read -0.487 to 0.532 mV and a sigma of 0.302 mV, output stage extracted.

The bench now reads the offset from the operating point itself, which Newton reaches at all 10 samples from the nodesets that "Newton operating point of the small-signal benches" describes, and the power-up transient is gone. `signoff sim signoff/minab.toml offset --corner tt --samples 10` at commit de0fd63 read -0.487 to 0.531 mV and a sigma of 0.302 mV, output stage extracted, as before.
