# The partial-bias reading and the line gate

With the line gate in, the partial-bias bench read 9.83 µA at ss_cold against its limit of 10 µA, where the clean-clone CI run of commit 3e41d4d had read 3.3 µA (`signoff sim` of the partial_bias bench at ss_cold, schematic, output stage extracted).

## Cause

The bench has no meter inside the output stage, so it reads M31 as VSSO's current plus every current leaving OUT. While READY is low the line gate now ties the input stage's output to OUT, and with the bias partly present the input stage holds the line through it. Near 1 µA of IREF at 3.6 V the clamps held both gates at their rails, M31 and M32 carried nothing, and OUT sat 3 to 5 mV below the load's mid point, so up to 15 µA of load current came through the gate and was counted as M31's.

## Fix

The bench instantiates the blocks of minab_analog with a 0 V meter between the input stage's line gate and OUT, as the supply bench meters each block's supply, and takes the gate's current off its reading of M31. Reading the gate devices' own currents was tried first and gave a meaningless 7e-54 A after the deck's reset. The row then read 4.56 µA at ss_cold, 3.23 µA at tt and 1.64 µA at ff_hot (`signoff sim` at each corner, schematic, output stage extracted).
