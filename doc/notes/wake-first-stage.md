# The first stage at the wake-up

With FIRST pulled to VSS in sleep (see the note on the line's path in sleep), the wake bench at tt read 191 mV of excursion on OUT with VA started at either rail, against the 100 mV limit (`signoff sim` of the wake bench at tt, schematic, output stage extracted).

## Cause

On a wake the tail returns within about 0.3 µs, but FIRST must rise from VSS to about 0.88 V while the line gate holds VA at OUT, so C_D's 21 pF charges through the pair's small differential current. FIRST rose at about 0.28 V/µs, XM6 stayed off, and XM7 pushed its current into the line, 47 mV above the final level through the 300 Ω load. READY then released the clamps with VA still off its working level, and the output stage carried OUT up to 1.83 V before the loop pulled it back (ngspice on the wake deck that `signoff sim` wrote, tt).

A longer delay of READY, 1.2 pF in place of 0.6 pF, brought the excursion to 72 to 101 mV over three corners, but it left the slew in place and its run at tt stopped on a too small timestep at READY's rise (see the note on the wake-up's step), so it was taken out again.

## Fix

XMSETTLE joins FIRST to the mirror diode while HOLD is high. The tail's current then charges C_D's plate through the diode as the bias returns, FIRST reached 0.90 V within 0.4 µs of PD's fall at tt, and the pair is balanced when the clamps let go.
