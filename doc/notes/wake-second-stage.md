# The second stage at the wake-up

With the first stage held on the mirror diode (see the note on the first stage at the wake-up), the wake bench still read 53 to 82 mV of excursion over the five corners (`signoff sim` of the wake bench at each corner, schematic, output stage extracted). Most of it came before READY rose.

## Cause

XM7's gate BIAS carries only about 1.2 pF and follows the NMOS bias within about 0.1 µs, while the mirror's node must charge C_D's plate from the tail. For a few hundred nanoseconds XM7 sources its 150 µA with XM6 still short of it, and that current reaches the line through the closed gate. The run with VA started at VDD showed it most, since C_D then pulls FIRST about 0.7 V below VSS at the start.

## Fix

XCSTART, a cap_cmim of 45 µm a side (about 3 pF) from BIAS to VDD, slows XM7's turn-on to the mirror's. A trial with 30 µm a side brought the tt runs to 53 and 60 mV, and 45 µm a side with the shorter hold of the note on the line gate's release to 43 to 57 mV over tt, ss_cold and ff_cold (ngspice on the wake decks that `signoff sim` wrote). The capacitor holds XM7's gate to VDD at high frequency, so it does not load the signal path.
