# The line's path in sleep

The first sleep closed the input stage's line gate onto OUT while the bias was off, so that VA could not drift to a rail. The pd bench at tt then read OUT at 1.394 V and VA at 1.283 V with VIN, REF and the load's mid point at 1.65 V, while VDD and VDDD drew only 0.012 µA (`signoff sim` of the pd bench at tt, schematic, output stage extracted).

## Cause

With the tail off, nothing defines the first stage's output FIRST. It floated high enough to turn XM6 on, and XM6 sank about 0.85 mA from the line through the closed gate, which the load's mid source and the feedback resistors supplied. The supply readings never see this current, since it leaves through VSS from the board's sources.

## Fix

A first fix pulled FIRST to VSS whenever the bias was off. It removed the path, but the wake-up then had to slew FIRST from VSS to its working level through C_D (see the note on the first stage at the wake-up). XMSETTLE now joins FIRST to the mirror diode's node while HOLD is high. With the tail off both rest near VSS, so XM6 is off, and with the tail on FIRST sits at the diode's voltage, which sets XM6 to the current of XM7.

## Runs

The pd bench reads OUT and VA at 1.65 V at tt, 1.50 V at ss_cold and 1.80 V at ff_hot, with the sleep current at 0.0025, 0.0005 and 0.46 µA (`signoff sim` at each corner, schematic, output stage extracted).
