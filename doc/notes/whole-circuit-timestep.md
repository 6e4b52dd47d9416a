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

The whole run with those loads and chgtol 1e-14 still stopped in the cal bench at ff_cold (samples 2, 3 and 9, near 3.65 µs), and the ac bench's operating point failed at tt, where gmin stepping, source stepping and ngspice's plain transient fallback all stopped. On the cal run of sample 3 at ff_cold, by hand, 50 fF on READYB passed, as did removing both hysteresis switches and tying the followers' cascode gates to the rails, while the run as it stood stopped at 3.667 µs. With 50 fF on READYB the two other cal runs, both partial-bias runs, both supply-move runs, the top run at ff_cold and the cal run of sample 4 all passed. The next whole run then stopped in none of its 50 cal runs, but in the top bench at ff_cold (0.550 ms), the thd bench at ss_cold (0.550 ms), the swing bench at ff_cold (0.550 ms) and the partial-bias bench at ff_cold (0.846 ms), the last two with trouble at REF. Rerun by hand, the top run passed with a largest step of 0.5 µs and not with itl4 at 40, the swing run with 0.5 or 0.25 µs, the thd run with 0.25 µs, and the partial-bias run with reltol 1e-4 or a 0.2 µs step, and with both.

The circuit now keeps the cut in the drain of the second stage with 10 fF on RUN, gives 5 fF wire loads to the detector's internal nodes (SUPPLYTAP, SUPPLYHYST, REFHYST, NORSERIES) and to the READY shifter's PULLUP and INLOGIC, as its other nodes already had, and 50 fF to READYB. The long decks keep chgtol at the default of 1e-14, since 1e-13 C is what 1 V moves on 100 fF, so at that tolerance the step control hardly sees the edges of the small nodes, the swing and top decks keep the configuration's reltol of 1e-4 with a largest step of 0.5 µs, the thd deck a step of 0.25 µs, and the partial-bias deck the configuration's tolerances with a step of 0.2 µs. The small-signal benches take their operating point from ngspice's transient operating point with a 20 µs ramp of the sources held to 60 µs (optran), which at tt gave the same gain, 105.7 dB, and unity-gain frequency, 921 kHz, as a run that tried gmin and source stepping first and then ramped, and the supply bench 882.8 against 883.0 µA. The README's results come from the whole run of these changes.

READYB's 50 fF and the hysteresis loop it slowed have since given way to a delay of READY's rise, with the detector's SUPPLYLOW and READYNOR on about 0.15 pF each (see the note on READY's detector at power-up).
