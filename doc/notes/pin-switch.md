# The reference pin's switch

The first sleep switch sat in the reference's current path, a PMOS of 30 µm from the diode's node to the IREF pin with its gate on SLEEP and its body on VDD. The dip bench at ss_cold then trimmed as before, but READY never fell in the 0.3 µs dip of VDD to 2.0 V, so the search went on through the dip instead of restarting (`signoff sim` of the dip bench at ss_cold, schematic, output stage extracted, READY's fall not found).

## Cause

With the pin one VSG below VDD, the switch sees about 1.0 V of gate drive at VDD 2.0 V against a threshold near 1.1 V with 1 V of body bias at -40 °C, so it turned off in the dip. The diode's node then lost its sink, the IREF copies lost their current, and the supply detector's load copy no longer pulled SUPPLYLOW up, which rose from 0.11 to 0.24 V in the dip where it had risen to 1.88 V.

## Fix

The cascode's drain stays on the pin and the switch now closes the diode from the pin to the gates, so it carries only the gates' charge and never IREF. Its drop no longer enters the comparison ratio, and a weak switch in a dip only slows the gates, which follow VDD through their own capacitance. The dip bench at ss_cold then found READY falling at 22.59 µs and returning at 23.91 µs, and the restarted search ended on 405.9 µA 29.1 µs later. The bias bench reads the same tail currents, comparison ratio and READY thresholds at ss_cold as the circuit without power-down, to 5 mV.
