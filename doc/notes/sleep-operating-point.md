# The operating point in sleep

The pd and wake benches start from an operating point with PD high. At ss_cold Newton, gmin stepping and source stepping all failed, and ngspice fell back to its transient operating point, which leaves floating nodes wherever its ramp put them (`signoff sim` of the pd and wake benches at ss_cold, schematic, output stage extracted).

## Cause

With the bias off, the tails, the stacks, the cascode gates, the bias block's delay sources and the comparator's inner nodes are held only by junction and channel leakage, which at -40 °C is femtoamps. The transient fallback left 63 nodes more than 50 mV from a rail, at levels that depend on its ramp.

## Fix

Both decks, and the model's wake deck, shunt every node with 10 TΩ (`.options rshunt=1e13`). Newton then converged by gmin stepping at ss_cold, with no fallback at any corner. The shunts carry 0.46 nA in all over the circuit's 4989 nodes at ss_cold, an upper bound on what they add to the sleep current and well under the sleep limits, and they leave the wake's transient alone, since they lie five orders of magnitude above any working impedance.
