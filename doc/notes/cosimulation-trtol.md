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

With READY's rise delayed by a bias current into a capacitor (see the note on READY's detector at power-up), the cal deck at trtol 7 was run again at CI's 55 runs, the nominal and ten mismatch samples at each corner (`signoff sim` with `--samples 10`, output stage extracted). Nine stopped on a too small timestep: two samples at tt, one at ss_cold, the nominal and four samples at ff_cold and one at ff_hot, at times from 0.60 µs on the supply ramp to 32.3 µs near the end of the search, where ngspice named node ref. At trtol 2 a sample at tt stopped as well, and the runs took about as long as at 1. The swing run at ff_cold stopped at trtol 7 too (see the note on the swing run in clipping). A larger trtol lets the step grow across events that the circuit makes everywhere in a run, not only at READY's rise, so every deck that co-simulates the trim logic now leaves trtol at the 1 that ngspice sets, and pays the clock edges' timepoints.
