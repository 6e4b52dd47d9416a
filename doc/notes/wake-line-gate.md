# The line gate's release

The plan released the line gate about 1 µs after READY rose. With the first and second stages mended (see the notes on the first and second stages at the wake-up), OUT still moved about 40 mV in that microsecond and 55 mV more as the gate opened (wake bench at tt, VA started at VDD, ngspice on the deck that `signoff sim` wrote).

## Cause

While the gate is closed, VA is tied to OUT, so once the clamps let go the output stage's input follows its own output and the stage has no reference. As its two sides woke, M32 overshot to about 440 µA against 380 µA settled, the difference left through the 300 Ω load, and OUT drifted down with nothing to pull it back but the held input stage. A longer hold made it worse, 94 mV with about 2 µs. Releasing the gate at READYB's edge, with the first stage still held for 1 µs, made it worse too, 140 to 210 mV over the five corners, since the held input stage could not follow the waking output stage.

## Fix

HOLD falls about 0.2 µs after READYB, as READY completes its rise, through 1 µA into 0.15 pF, and the line gate and the first stage's hold let go together. The wake bench then reads 47 to 57 mV of excursion and settles within 10 mV in 1.4 to 2.0 µs over the five corners (`signoff sim` of the wake bench at each corner, schematic, output stage extracted).
