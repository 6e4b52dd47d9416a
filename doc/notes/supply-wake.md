# The supply's wake

With READY's detector mended, the cal deck at 100 fixed-seed mismatch samples ran every sample through at ss_cold, but at ff_cold samples 24 and 82 stopped on a too small timestep. Sample 24 stopped at 0.58 µs with VDD at 0.42 V on its 5 µs ramp, with ngspice naming node ref, and sample 82 at 22.79 µs, during the search, with no node named.

## Cause

Both samples were rerun by ngspice from the decks that `signoff sim` wrote, with every node saved, and stopped at the same times. In sample 24 the steps had doubled up to 250 ns, and every step tried from 0.58 µs failed down to 6e-19 s. With ngspice's debug output the run reports node ref as not a number, and after the stop every device reads not a number, so the next step tried, up to 0.5 µs long, met a device evaluation that gave no number and left no retry a clean start. REF is only the first node in ngspice's order. The same sample run to 1.5 µs with a 20 ns largest step showed no node faster than 2 V/µs up to 0.67 µs. From there to 1.1 µs, with VDD between 0.5 and 0.8 V, the hv devices begin to conduct and the level shifters, the comparator's output and the CMP buffer switch at up to 200 V/µs, all inside the one step that was tried.

Changes to the circuit and to the bench moved which sample stopped but never removed the stop. The table counts the stops of the cal deck at ff_cold without the corners given below, over fixed seeds, run by ngspice from the deck that `signoff sim` wrote, with the seed set for each sample and the run ended by a stop condition, which keeps the step sequence of the full deck.

| Variant | Seeds, run to | Stopped |
|---|---|---|
| circuit as it stands | 1 to 100, 8 µs | 24 |
| circuit as it stands, 1 µs largest step | 1 to 100, 3 µs | 24 |
| REF reaching the comparator's INN through 100 kΩ with 0.5 pF | the first 32 started, full deck | 26, 28 |
| comparator's tail pulled to VDD while READY is low | 1 to 100, 3 µs | 16, 39, 42, 64 |
| comparator pair's n-wells on VDD | 1 to 100, 3 µs | 43 |
| bench's REF, source and load return at half of VDD as it ramps | 1 to 200, 3 µs | 63 |

In sample 24, moving only the comparator's INN from REF to an ideal source let the run through with its steps up to the stop unchanged to within 2 ps, which is why the filter was tried, but with the filter two other samples stopped. No block's own event sits at the stop, and a bench whose mid-supply follows VDD, so that no pin stands above the supply, still stopped. The stop is the whole circuit waking within one step.

Sample 82 stopped in another place. At 22.79 µs SENSE was rising through REF at 0.66 V/µs, the comparator's first stage had begun to rise and its tail was moving, with steps of 50 to 80 ns, so the next step spanned the comparator's flip. Moving the comparator's INN from REF to an ideal source let it through, as did the filter, but neither change kept its step sequence, so that stop is not explained. With the corners its step sequence changed again and it ran through, and no other of the 200 samples stopped during the search.

## Fix

The 5 µs supply ramps of the whole-circuit decks (cal, dip, noref, top, thd, swing and the two supply moves) have corners every 0.05 of the ramp up to 0.3 of its end, 0.25 µs apart. ngspice restarts its step at each corner, so it passes the wake, VDD up to 0.9 V at 3.0 V and 1.1 V at 3.6 V, in steps of at most 0.25 µs, and the largest step stays 0.5 µs after it. The waveform is the same ramp. The 1 ms ramps of the ramp and partial-bias decks move VDD by under 4 mV a step and need no corners.

With the corners the cal deck at ff_cold reached 3 µs in all of seeds 1 to 100 with a 1 µs largest step, where the circuit without them stopped in sample 24. The nine pairs of a variant and a sample from the table that had stopped all reached 3 µs with the corners.

## Runs

With the corners in every 5 µs ramp (commit ef30bb2), `make mismatch` ran the cal deck at 100 fixed-seed samples at ss_cold and at ff_cold, and every sample ran through, samples 24 and 82 among them, which trimmed to codes 18 and 11. The figures are in the mismatch record. The partial-bias, supply-move, cal and dip decks keep a largest step of 0.5 µs.

Since a passing run says little of a stop that follows the step sequence, the same decks were rerun by ngspice with the end moved from 40 to 45 µs, which changes every step from the first. At ff_cold all 100 seeds ran the whole deck through and ended on the same codes as in the record. At ss_cold all 100 seeds ran through READY's rise to 8 µs, where a stop condition ended them.
