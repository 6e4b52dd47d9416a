# Output stage held off after power-up

In the first whole-circuit calibration run both output devices stayed off for about 50 µs after the supply ramp. The output sat at mid supply, held there by the load resistor alone, so the main loop was satisfied with no output current and the search decided every bit on a dead sense current and froze code 0. The cause was the cascodes of the stack-feed copies in both error amplifiers, whose gates were taken from the stack node they feed. With no stack current the cascode is off, so no stack current can start, and the stage has a second operating point with both followers idle. The operating point of the block bench found the right state, which hid it.

The cascode gates now come from the followers' own cascode nodes, which sit near VDD − V_GS on the n side and V_SG above VSS on the p side whether or not current flows. The cal bench in `signoff run` (schematic) then trims to 398.7 µA at tt. The old connection is kept as a planted fault, on the schematic and the drawing alike, that the READY-dip calibration row must catch.
