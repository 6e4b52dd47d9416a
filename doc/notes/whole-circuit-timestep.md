# Timestep failures of the whole circuit's transients

Once the comparator had its second-stage cut, READY's detector its hysteresis and the followers their READY-gated cascodes, the whole run of `signoff run signoff/minab.toml` stopped on "Timestep too small" in many of its long transients. With the cut in the source of the second stage, it stopped in the cal bench at ff_cold, the top bench at ss_cold (1.048 ms) and the swing bench at ss_cold (3.05 ms). With the cut moved to the drain and 10 fF on RUN, the next whole run stopped in 14 runs: 5 of the 50 cal mismatch runs (ss_cold samples 3, 5 and 8 near 4.75 µs, ff_cold samples 4 and 9), the top bench at ff_cold (3.59 µs), the swing bench at tt (11.55 ms), ss_hot (1.550 ms) and ff_cold (4.36 µs), both supply-move benches at ff_cold (near 4 µs), and the partial-bias bench at ss_cold (0.943 ms) and ff_cold (0.846 ms). The supply-rise run at ff_hot stopped on a time reversal inside the Icarus co-simulation. ngspice named a node only in the partial-bias runs, and a different one in each.

The failures fall in two kinds. Those in the first microseconds, and those of the partial-bias bench, come as VDD reaches READY's threshold and the detector trips. Those later in the swing and top benches come just before a zero crossing of OUT, where M32 passes its idle current, SENSE swings from rail to rail and the comparator flips. The runs below were made by hand from the folders of that whole run, one deck a run and the output stage extracted, on copies of the netlist and the deck. Each change was tried on the runs that had stopped, and a failure moved with small changes of a deck, so a single pass proves little and each fix was kept only once every failing run passed with it.

| Change | Runs | Result |
|---|---|---|
| 5 fF on SUPPLYTAP, SUPPLYHYST, REFHYST and NORSERIES | the five failing cal runs, partial-bias at ss_cold | all pass |
| the supply hysteresis switch removed | partial-bias at ss_cold | stops at the same time |
| the loads above, chgtol 1e-14 | supply-rise and swing at ff_cold | stop at 4.24 and 4.38 µs, with PULLUP of the READY shifter floating at 0.68 V between two off devices |
| the same, 5 fF on PULLUP and INLOGIC | supply-rise and swing at ff_cold | both pass the power-up |
| 1 fF on every node (cshunt) | supply-fall and top at ff_cold | both stop |
| the cut back in the source, with all the loads | eight of the failing runs | five stop |
| trtol 20, maxord 2, or a threshold band in the bridge | swing at ss_hot | each stops at the same time, 1.55028 ms |
| the trim logic replaced by fixed levels at the found code | swing at ff_cold and tt | stop at 0.55 and 2.55 ms, so the co-simulation is not the cause |
| no cut at all | swing at ff_cold | stops at 2.55 ms |
| reltol 1e-4 instead of 1e-3 | swing at ff_cold, with and without the co-simulation | both pass the whole run |
| a largest step of 0.5 µs instead of 1 µs | the same two runs | both pass, at about the same cost |
| default abstol and vntol | the same two runs | both stop at 8.05 ms |
| trapezoidal integration | the same two runs | both stop |

The circuit now keeps the cut in the drain of the second stage with 10 fF on RUN, and gives 5 fF wire loads to the detector's internal nodes (SUPPLYTAP, SUPPLYHYST, REFHYST, NORSERIES) and to the READY shifter's PULLUP and INLOGIC, as its other nodes already had. The long decks keep chgtol at the default of 1e-14, since 1e-13 C is what 1 V moves on 100 fF, so at that tolerance the step control hardly sees the edges of the small nodes, and the swing and top decks keep the configuration's reltol of 1e-4. The README's results come from the whole run of these changes.
