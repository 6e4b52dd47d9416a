# Newton operating point of the small-signal benches

The ac, noise, psrr, psrr_vss, supply and offset benches take their operating point from Newton at the resting equilibrium: code 16, READY high and DONE high, so the sense path rests. A shared include of the benches gives a nodeset on every node of the blocks but the three tails. Each value is the middle of the five corners' values, written against VDD where the node follows it, and the latches are given their states: the READY detector's SUPPLYLOW, REFLOW, READYNOR and READYB, the six up shifters' latches and the READY shifter. A parameter, searching, moves the nodesets of the sense path (SENSE, SENSEDEVICE, SENSEON, the comparator and the DONE shifter) to their values with DONE low. Newton gets 4000 iterations in these benches.

Before this the benches ended a 20 µs supply ramp held to 60 µs with ngspice's optran and took its last point. A loop that oscillates ends such a ramp at a snapshot of its swing, and with C_D at a quarter the ramp of the ac bench stopped at ff_cold, so phase_margin had no value there.

## What failed on the way

The runs below are ngspice on the decks that `signoff sim` wrote, output stage extracted, with only the nodesets and the iteration limit changed.

| Start | Result |
|---|---|
| the earlier nodesets on the loop, the output gates and stacks and the tails, with the detector's latch nodes, SENSE, SENSEDEVICE, SENSEON, the comparator's DIODE and SECOND and the DONE shifter's latch added | at tt Newton, gmin stepping and source stepping failed, and ngspice's own transient fallback gave the point |
| every node at its value at the ramp's end at tt | Newton converged in 37 iterations |
| every node at the middle values, tails included | tt, ss_hot, ff_cold and ff_hot converged in 35 to 120 iterations, ss_cold ended with NaN on every node |
| the same without the tails | ss_cold converged in 447 iterations, more than the configuration's 300 |
| the same, gmin stepping after 300 Newton iterations | dynamic gmin stepping failed at ss_cold and true gmin stepping converged after 16974 iterations |
| the comparator's rested MIRROR at 0.25 V in place of 0.21 V | ss_cold needed 1117 iterations, and 1283 with the limit raised |

So the start has to be complete and close, and the tails are left to Newton, since their nodesets, 0.05 to 0.15 V off at ss_cold, drove it to NaN. The comparator's rested nodes float between cut devices, and Newton's count at ss_cold moves by hundreds of iterations with their start, so the limit is 4000 rather than the 1000 first tried.

The supply bench's second operating point, DONE low, started from the resting nodesets at ss_cold and failed Newton, gmin stepping and source stepping, and the transient fallback gave it. Its deck now sets searching to 1 with alterparam and reset before that point, and Newton converges.

## Figures

`signoff sim` at commit de0fd63, output stage extracted, no transient fallback and no optran in any log. Each run of one corner took 4 to 13 s and the offset bench's 10 samples 15 s, against 56 s for the ac bench at tt with the ramp.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| gain_db (dB) | 105.75 | 106.38 | 103.45 | 107.13 | 104.31 |
| pm_deg (°) | 77.45 | 79.59 | 77.55 | 76.55 | 74.99 |
| out_nv (nV/√Hz) | 36.43 | 30.98 | 46.93 | 29.22 | 44.53 |
| psrr_db (dB) | 104.26 | 105.97 | 102.69 | 103.65 | 99.21 |
| psrr_vss_db (dB) | 60.02 | 60.49 | 57.04 | 62.65 | 59.17 |
| total_ua, DONE low (µA) | 882.38 | 865.13 | 868.88 | 905.10 | 902.31 |
| rest_total_ua, DONE high (µA) | 848.27 | 831.88 | 835.59 | 866.02 | 863.44 |
| rest_saving_ua (µA) | 34.11 | 33.25 | 33.30 | 39.08 | 38.87 |
| pm_deg with C_D at a quarter (°) | 44.61 | 51.24 | 52.75 | 31.39 | 36.94 |

The ramp gave the same figures at tt and at ff_cold on the same commit's circuit (pm_deg 77.45 and 76.55), so the margins at ff_cold and ff_hot above those of the clean-clone CI run of commit 79929ac (71.5° and 71.7°) come from the circuit since, not from the method. The offset bench reads the output from the operating point of each of its 10 mismatch samples at tt: -0.487 to 0.531 mV, a sigma of 0.302 mV, as with the power-up transient. As a check away from the nominal devices, the ac bench with 5 mismatch samples and the offset bench with 10 at ss_cold converged without a fallback too, reading 79.50 to 79.78° and a sigma of 0.294 mV (`signoff sim`, same commit). With C_D at a quarter the loop's equilibrium is unstable, which Newton does not mind, and the ac bench reads a margin at every corner, below 50° at tt, ff_cold and ff_hot.
