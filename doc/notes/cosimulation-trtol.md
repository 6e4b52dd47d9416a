# Truncation tolerance under the co-simulation

ngspice lowers trtol from its default of 7 to 1 for the whole circuit whenever the circuit holds an XSPICE device, and says so in the log ("Reducing trtol to 1 for xspice 'A' devices"). Only the control variable xtrtol overrides it, and an `.options trtol` never reaches the run. Every deck of the whole circuit holds the trim logic through d_cosim and its bridges, so each of them ran at trtol 1, and the trtol of 20 tried on the swing run at ss_hot (see the note on the whole circuit's timestep failures) was overridden and changed nothing.

At trtol 1 the cal bench at tt took 3813 timepoints, about 60 in each microsecond of the clock and some 30 an edge. The buffer's switching is cut into steps near 0.1 ns, and each breakpoint of the clock source restarts the step at about 0.1 ns, from where it only doubles from one step to the next. The clock's edges make about two thirds of the run. With `set xtrtol=7` before the transient the same run took 1847 timepoints and 40 s against 84 s.

| Bench, corner | trtol 1 (s) | trtol 7 (s) | Figures at trtol 1 | Figures at trtol 7 |
|---|---|---|---|---|
| cal, tt, both to 41 µs | 84 | 40 | code 13, 31.00 µs, 409.045 µA, pre-trim 379.115 µA, 0.8749 mA | the same |
| cal, ss_cold, samples 1 to 3, trtol 7 to 38 µs | 86, 85, 77 | 41, 46, 36 | 392.66 to 403.36 µA | the same |
| top, ff_cold | 142 | 66 | gain error 0.00100% | the same |
| thd, tt | 102 | 43 | -94.58 dBc | -94.62 dBc |
| thd, ff_cold | 123 | 58 | -95.16 dBc | -96.34 dBc |
| swing, tt | 239 | 152 | 2.49 Vpp, each window's THD | 2.49 Vpp, each window's THD within 0.1 dB |
| swing, ff_cold | 223 | 184 | 2.59 Vpp, each window's THD | 2.59 Vpp, each window's THD within 0.4 dB |
| supply_fall, ff_cold, trtol 7 to 78 µs | 102 | 57 | 396.34 µA, before the move 410.75 µA | the same |

Every run is `signoff sim` or its deck by hand, single-threaded on a shared machine, with the output stage extracted. The thd figures lie more than 30 dB below their limit and move by about 1 dB with the step control. At trtol 7 all five corners read within 0.15 dB of the CI run of commit 79929ac (-94.6, -93.6, -95.2, -96.2 and -96.1 dBc).

The top, thd, swing, dip, noref and ramp decks set xtrtol to 7, and each ran through at every corner where it has a row. The cal deck does not: at 7 its mismatch sample 5 at ss_cold and sample 9 at ff_cold, both among the ten that CI runs, stopped on a too small timestep as READY rose (4.676 and 3.633 µs), and sample 5 stopped at the same time when the run ended at 41 µs, while at 1 sample 5 ran through (code 13, 405.81 µA). At 1, samples 1, 3 and 8 at ff_cold stop instead (see the note on power-up runs stopping at the supply detector's trip), so neither setting runs CI's 55 cal runs through, and the deck stays at the setting that CI has run so far. The supply-move decks do not either: at 7 and at 3 the supply_rise run at ff_cold stopped at 4.37 µs as the supply detector tripped, while at 2 and at 1 it ran through. Their clock starts 2 µs after the ramp, so no clock edge holds the step short as READY rises. The ramp deck passes READY's rise in the same way, but on a 1 ms ramp, and it ran through at ss_cold to 1.037 and to 1.039 ms. The partial-bias deck has no XSPICE device and has always run at trtol 7.
