# The cal deck at READY's detector with power-down

The clean-clone CI run of commit 8bab554, the first with the power-down switches and the input stage's hold, stopped one of the cal deck's 55 runs on a too small timestep, sample 5 at ss_cold at 4.92 µs, so iq_calibrated_mismatch gave no value there. Every other row was met and the seven planted faults were caught.

## Cause

Rerun by ngspice from the deck that `signoff sim` wrote, with every node saved, the sample stopped at the same moment, as READY's detector began to trip with VDD at 2.95 V: SUPPLYLOW fell from 2.59 to 2.34 V over the last 50 ns, READYNOR had not yet moved, and the steps were about 90 ns. With the deck's end moved from 40 to 8 µs it ran through, so the stop follows the step sequence, as those of the fourth round did. Seeds 1 to 24 at ss_cold, each run with the 40 µs deck's step sequence and ended at 8 µs by a stop condition, stopped at seed 5 alone. The circuit is the one that the fourth round mended at this trip, now with more blocks awake while READY is low and more nodes of the sleep switches that float on femtoamps at -40 °C.

## Fix

The cal deck shunts every node with 10 TΩ, as the sleep decks do, which gives those nodes a defined conductance. Seeds 1 to 11 at ss_cold then ran through READY's rise, seed 5 among them, and the deck's 55 runs at the five corners ran through to the end (`signoff sim` of the cal bench with 10 samples at each corner, schematic, output stage extracted). The shunts carry under 0.5 nA in all, far below the currents that the deck reads, and the deck's figures at the five nominal corners matched those of the run without them to the printed precision. Rerun with the shunt and the deck's end moved from 40 to 45 µs, which changes every step, seeds 2 to 9 at ss_cold, seed 5 among them, ran through READY's rise to 8 µs, where a stop condition ended them (ngspice on the deck that the CI run of commit de6d0c3 wrote).
