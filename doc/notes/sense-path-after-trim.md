# Sense path running after the trim

Once DONE was high nothing read CMP, yet M32S, the comparison copy and the comparator kept running. Near every zero crossing of the load current M32 passes its idle current, so M32S's share crossed the 19.8 µA copy, SENSE swung from rail to rail and the comparator flipped at the signal's harmonics. That drew supply current for nothing, and it was where the long transients stopped on a too small timestep: the swing deck at ff_cold with reltol 1e-3 and a 1 µs largest step stopped at 1.55 ms, and CI's signal decks ran only at reltol 1e-4 and a 0.5 µs step, 491 s a swing run.

## Fix

SENSEON, the complement of DONE up-shifted to VDD by a sixth up shifter beside the code bits, opens an NMOS switch between M32S's drain and SENSE, cuts the comparator's bias branch with a series switch that runs as a cascode of the bias block's sink while the path runs, pulls the comparator's diode node to VDD so that its tail and second-stage load turn off, and cuts its second stage in series with READY's cut, with the output held low as READY low holds it. The switch sits in the comparator, at the comparator's side of SENSE, so the drawn output stage keeps its drawing and LVS.

## Runs

| Run | Result |
|---|---|
| comparator bench at each corner (`signoff sim`, schematic) | the switch drops 2.5 (ff_cold) to 9.0 mV (ss_hot) at 20 µA with SENSE at REF, the comparator at rest draws below 1 nA, its output stays low |
| cal bench at tt (`signoff sim`, output stage extracted) | SENSE at 3.30 V and 1.6 pA through the switch after DONE, code 13 and 409.0 µA as before, 0.875 mA of supply against 0.909 mA |
| the same deck by hand with EN low at 38 µs and high at 40 µs | DONE fell at once, the search ran again to code 13 and 409.0 µA, DONE 29 µs after EN, SENSE back at VDD |
| supply bench at each corner (`signoff sim`, extracted) | 33.3 to 39.1 µA less with DONE high than with DONE low |
| swing at every corner, reltol 1e-3, a 1 µs largest step and trtol 7 (`signoff sim`, extracted) | ran its 12 ms through in 148 to 184 s, 2.49, 2.59, 2.20, 2.59 and 2.29 Vpp as before |
| top, thd and swing at every corner, reltol 1e-3, a 1 µs largest step and trtol 1, with READY's rise delayed (clean-clone CI run of commit 3d61ce9) | every run through, swing 2.49, 2.59, 2.20, 2.59 and 2.29 Vpp, the longest swing run 250 s |

The power-up, before any DONE, is not changed by this: the runs that stop there are in the note on power-up runs stopping at the supply detector's trip.
