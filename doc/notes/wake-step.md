# The wake-up's step

The wake deck with a 0.2 µs largest step stopped on a too small timestep at ss_cold at 3.96 µs, with ngspice naming node ref. With READY's delay doubled it stopped at tt at 3.78 µs, at the same moment with the deck's end moved from 14 to 15 µs, and with a 0.1 µs largest step it still stopped at ss_cold at 3.06 µs once the pin switch had moved (`signoff sim` of the wake bench, and ngspice on its deck, schematic, output stage extracted).

## Cause

Every stop sits at READY's rise. With the clock stopped or absent nothing holds the step short after PD's fall, so by the time READY's delay runs out the steps have grown to the largest allowed. At the last stop, with every node saved, READYB fell from 2.17 to 0.75 V in the last 38 ns, and three 5 fF nodes held at VDD fell by about 1 V in the same step as their switches closed: the supply hysteresis source onto the divider's tap, READY's pull-up source onto READY, and the hold delay's source onto its capacitor.

## Fix

The hold delay's copy now charges its capacitor directly, with the reset shunting it while READYB is high, so its source node and its charge dump are gone. With that change the wake deck ran through at ss_cold, tt and ff_cold at a 0.1 µs largest step, which it keeps. The sleep deck, whose clock has stopped when PD falls, gives PD's waveform corners every 0.1 µs for 4 µs after the wake, so ngspice restarts its step there as it does at the supply ramps' corners. READY's delay was left at 0.6 pF. The supply hysteresis and READY's pull-up keep their switched sources, as in every power-up since the detector was mended.
