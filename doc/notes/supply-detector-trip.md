# Power-up runs stopping at the supply detector's trip

Once the sense path rested after DONE, several runs of the whole circuit stopped on a too small timestep during the 5 µs supply ramp, each with VDD near READY's threshold and READY still low. Every run below is `signoff sim signoff/minab.toml` at the corner named, or its deck by hand, with the output stage extracted.

| Deck, corner, sample | trtol | Stop |
|---|---|---|
| supply_fall, tt, the deck as it stood (to 90 µs) | 1 | 3.839 µs |
| supply_fall, tt, to 78 µs | 1 | 3.839 µs |
| supply_fall, tt, to 78 µs | 7 | 3.767 µs |
| supply_rise, ff_cold, to 78 and to 80 µs | 7 | 4.372 µs |
| supply_rise, ff_cold | 3 | 4.367 µs, and none at 2 or 1 |
| cal, ff_cold, samples 1, 3 and 8 of CI's ten | 1 | 3.622, 3.614 and 3.674 µs, sample 1 at the same time with the deck's former end of 41 µs |
| cal, ss_cold, sample 5 of CI's ten, to 38 and to 41 µs | 7 | 4.676 µs, and none at 1 |
| cal, ff_cold, sample 9 of CI's ten | 7 | 3.633 µs, and none at 1 |

ngspice named no node. A rerun of the supply_fall deck at tt that wrote every node up to the stop shows the supply detector tripping: over the last 47 ns SUPPLYLOW fell from 2.03 to 1.41 V and NORSERIES rose from 0.54 to 1.79 V, while READYNOR had only begun to rise (0.16 V). The steps had grown to 4.5, 8.7 and 12 ns through that fall before the last one failed. This is the detector's approach that MINAB architecture, section Benches that reach their state, names as the place where the cal deck stops in 5 of 100 samples at ss_cold. Which runs stop moves with the truncation tolerance, but no setting tried passes them all, and the end time does not change the stop.

The fix belongs in the detector, so that the decks can go back to steps of 0.5 µs or more, and is the next piece of work. Until then the rows of these runs give no value there, and the decks keep their 0.1 and 0.2 µs steps.
