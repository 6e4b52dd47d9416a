# READY's detector at power-up

The whole circuit's long transients stopped on "Timestep too small" at power-up, at the moment READY's detector tripped, and which run stopped moved with any small change of a deck. The supply_fall bench at tt stopped at 3.839 µs with VDD at 2.76 V on its ramp to 3.6 V, supply_rise at ff_cold stopped at 4.37 µs with trtol 3 or 7, and the partial-bias, supply-move and cal decks passed READY's rise only with their largest steps cut to 0.2 or 0.1 µs.

## Cause

The supply_fall deck at tt that `signoff sim` wrote (output stage extracted), rerun by ngspice with every node saved, stopped at the same time. Over its last 35 ns SUPPLYLOW fell from 1.90 to 1.41 V, at up to 16 V/µs against VDD's 0.72 V/µs, NORSERIES rose from 1.32 to 1.79 V and READYNOR from 2 to 159 mV, while READYB and READY had not moved. Every other node, REF, the comparator's and the input stage's inputs, the clamps, the followers' cascodes and the READY shifter among them, moved no faster than VDD. The steps had grown to 4.5, 8.8 and 12.0 ns. The next step would have taken READYNOR through the first inverter, and READYB falling would have switched the supply hysteresis's 0.5 µA into the divider's tap, so the trip was a regenerative loop through SUPPLYLOW, READYNOR and READYB, nodes of 5 to 50 fF, which crosses from one state to the other within nanoseconds. The same deck ran its 78 µs through with the hysteresis switch's gate tied to VDD (88 s), and with 1 pF on SUPPLYLOW in place of its 5 fF (91 s).

The loop was not the whole cause. With the hysteresis moved behind a delay (below) and SUPPLYLOW still at 5 fF, supply_fall at tt and supply_rise at ff_cold ran through (82 and 97 s), but the dip deck at ss_cold stopped at 4.752 µs. Rerun with every node saved, its steps had grown to 45 and 90 ns while SUPPLYLOW began to fall from 2.64 V, so one step spanned the whole onset of a node whose time constant is about 25 ns. With about 0.2 pF on SUPPLYLOW the same deck ran through (58 s).

With 0.15 pF on SUPPLYLOW the cal deck at ff_cold still stopped in mismatch sample 2, at 3.882 µs with VDD at 2.80 V. Rerun with every node saved (18 s), its last steps were 6 to 25 ns while SUPPLYLOW fell at 7 V/µs and READYNOR rose from 6 to 306 mV at up to 10 V/µs on its 5 fF, DETECTB, DELAY and READY not yet moved, so the nor's own gain now made the steep edge. The same run went through with 150 fF on READYNOR, and with 50 fF on both READYNOR and NORSERIES (both 40 µs through).

The cal deck at ss_cold stopped the same way in mismatch samples 23, 28, 42, 52 and 55 of 100 on the circuit before the fix (commit 9852be8). Each was rerun by ngspice from the deck that `signoff sim` wrote, with its seed and every node saved (about 20 s each), and each stopped again at the same time, between 4.67 and 4.87 µs with VDD at 2.80 to 2.92 V on its ramp. In samples 23, 42 and 52 SUPPLYLOW had begun to fall, from 2.09 to 1.44 V at up to 16 V/µs in sample 23, with NORSERIES rising at up to 108 V/µs and READYNOR from 0 to 158 mV, as in the supply_fall run. In samples 28 and 55 the steps had grown to 94 and 84 ns with SUPPLYLOW still rising with VDD at 2.63 V, just short of its fall, so the next step spanned the trip's onset, as in the dip deck. In none of them did REF move more than 0.1 µV over the last 200 ns, VA moved 3 mV at most, and SENSE and the comparator's bias moved no faster than VDD, so the node that ngspice named was where the solver gave up, not what stepped.

## Fix

| Part | Change |
|---|---|
| SUPPLYLOW and READYNOR | about 0.15 pF each (cap_cmim, 10 by 10 µm) in place of their 5 fF wire loads, so the 2 µA load slews SUPPLYLOW at about 13 V/µs and the nor's edge follows at a pace that the step control sees |
| delay | the detector's inverter output DETECTB switches a 1 µA IREF copy into about 0.6 pF (DELAY), and an nmos empties DELAY while DETECTB is high |
| READY | an inverter after DELAY gives READYB, and READY's driver has its pull-up fed by a 2 µA IREF copy, so READY rises over about 0.3 µs and the followers and clamps let go gradually, while its nmos pulls READY down at once |
| hysteresis | the supply hysteresis switch stays on READYB and the reference's on READY, both now behind the delay, so the detector's loop closes through DELAY's capacitor |

READY thus rises about 1 µs after the detector, self-timed from a bias current into a capacitor and never from CLK, which is what the wake-up from power-down needs (MINAB architecture, Power-down), and it falls within nanoseconds of the detector. No static current is added, since DELAY and READY rest at a rail.

In the dip deck at ss_cold with 0.2 pF on SUPPLYLOW, rerun with every node saved, READYNOR rose at 5.25 µs, DELAY ramped at 1.5 V/µs, READYB fell at 6.15 µs and READY rose from 6.18 to 6.45 µs. In the 0.3 µs dip to 2.0 V, SUPPLYTAP took about 0.15 µs to fall below the trip, and the logic's READY fell 0.2 µs after VDD started to fall, before it returned, so the search restarted.

## Runs

Every figure below is from `signoff sim` on the circuit as it now stands, with the output stage extracted, the other blocks from their schematics, and the decks' largest step at 0.5 µs.

| Bench, figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| supply_fall, I_Q read at 3.0 V (µA) | 392.0 | 385.9 | 389.8 | 396.3 | 389.1 |
| supply_rise, I_Q read at 3.6 V (µA) | 415.4 | 421.1 | 411.6 | 420.9 | 410.0 |
| partial_bias, larger output device while READY is low (µA) | 3.10 | 3.35 | 2.94 | 2.77 | 2.36 |
| cal, I_Q after calibration (µA) | 409.1 | 405.9 | 400.3 | 410.8 | 399.5 |
| cal, time from EN (µs) | 32.0 | 33.0 | 33.0 | 31.0 | 31.0 |
| bias, READY rises at VDD (V) | 2.675 | 2.845 | 2.799 | 2.553 | 2.499 |
| bias, READY falls at VDD (V) | 2.347 | 2.490 | 2.431 | 2.260 | 2.199 |

Each run went through, none stopping, in 68 to 99 s for a supply move, 50 to 75 s for partial_bias and 83 to 110 s for cal. The cal deck with 10 fixed-seed mismatch samples at ff_cold (`--samples 10`) ran every sample through, sample 2 among them, trimming to codes 13 to 20 and 389.2 to 411.5 µA. At ss_cold the dip deck reads 405.9 µA, 29.9 µs after READY's return, and the logic's READY falls 0.23 µs after VDD starts to fall, 75 ns before the dip ends, in 65 s.

Before READYNOR had its capacitor, with the delay and SUPPLYLOW's capacitor in place, the cal deck at 30 fixed-seed mismatch samples at ss_cold (`--samples 30`) ran every sample through in 75 to 97 s each, trimming to codes 8 to 17 and 392.7 to 411.9 µA. In the same circuit the noref deck read 0.0027 to 0.0041 mA with DONE low at every corner, the slow-ramp deck 405.9 µA at ss_cold, and the ac deck's Newton operating point converged at tt and ss_cold with 105.7 and 106.4 dB and 77.5 and 79.6°.

READY's rise now comes about 1 µs later, so the search from an EN raised during the supply ramp ends 31 to 33 µs after EN instead of 30 to 31 µs. The cal deck therefore ends at 40 µs and reads its settled currents from 38 µs, since at ss_hot the window from 36 to 38 µs, which began with DONE, read 399.0 µA against 400.3 µA. The rise thresholds read about 15 to 20 mV above those before the change (2.48, 2.66 and 2.83 V at ff_hot, tt and ss_cold) and the fall thresholds about 10 mV below (2.21, 2.36 and 2.50 V), with the rise inside the 2.5 to 2.85 V that the detector is sized for.

The dip deck, whose 0.3 µs dip had kept its largest step at 0.2 µs, runs at 0.5 µs too, since ngspice steps onto the dip's corners as breakpoints. At ss_cold it reads 405.9 µA and 29.9 µs, the search restarted, as at 0.2 µs (127 s, `signoff sim`, output stage extracted). No deck of the whole circuit now holds its largest step below 0.5 µs for READY's rise. The start of the 5 µs supply ramps, where the hv devices wake, has corners of its own, which the note on the supply's wake gives.

On this circuit (commit fda8cda), the cal deck at 100 fixed-seed mismatch samples at ss_cold, the five samples that stopped before among them, ran every sample through in 82 to 129 s each. It trimmed to 385.2 to 426.4 µA (mean 403.6 µA, sigma 1.85%) on codes 8 to 17, with a pre-trim spread of 5.46%, and samples 23, 28, 42, 52 and 55 to 402.1, 395.8, 405.7, 405.4 and 416.2 µA. At ff_cold two of the 100 stopped in another way, which the note on the supply's wake gives, and the present records are in the mismatch record.
