# Comparator hold against its second stage with IREF missing

The noref bench read the supply current 40 to 50 µs after the ramp and found 5.3 µA at ff_hot, but the state with IREF missing was not settled by then. A 10 ms run of the same deck (the ff_hot deck that `signoff sim` wrote, output stage extracted, with each block on its own branch of VDD) drew 210 µA from VDD at 3 ms and 260 µA at 10 ms, 255 µA of it in the comparator. With no reference SENSE floats up on leakage, to 3.0 V by 10 ms. The comparator's tail node follows SENSE through the input device on that side, so the other input device, whose gate sits at REF, passes the tail's leakage into FIRST while the mirror is off. FIRST rose to 2.9 V and turned the second stage fully on against XMHOLD, which pulls the same node to VDD while READY is low.

The second stage first went to VSS through XMRUN in its source, an NMOS whose gate is READY, so with READY low the hold meets no opposing device wherever FIRST sits. XMRUN now sits in the stage's drain instead, for the reason in the note on the whole circuit's timestep failures, with the same effect. XMRUN is 4 µm wide at 0.45 µm and drops 1.4 mV at the stage's 4 µA (comparator block bench, tt), so the comparator's figures hardly move. Its block bench (`signoff sim`, schematic) gives a rise delay of 0.381 and 0.374 µs at tt and ss_cold before and after, a fall delay of 0.639 and 0.579 µs, and 18.0 µA, all within 1 ns and 0.1 µA of the figures before. The bench also runs a second comparator held with READY low, its bias present and SENSE at VDD − 0.3 V, the state of a power-up below READY's threshold. It draws only the bias diode's 10.0 µA, against 265 µA at ff_hot and 183 µA at ss_cold without XMRUN (same bench on a copy of the netlist).

The noref bench now runs 10 ms with a 10 µs step argument, so the step is long once the clock has stopped, and reads the current over the last millisecond. With the output stage extracted (`signoff sim`, one corner a run) it reads 3.4 µA at tt, 4.1 µA at ss_cold, 2.8 µA at ss_hot, 8.4 µA at ff_cold and 4.3 µA at ff_hot, DONE low at each, in 40 to 44 s a corner. Most of it is the supply detector's 1 MΩ divider in the bias block, and at ff_cold half is the output stage's leakage, which is still falling at 10 ms. Runs of 100 ms on the same decks read 8.1 µA at ff_cold, 2.8 µA at ss_hot and 4.1 µA at ff_hot, and at ss_cold the output stage's leakage peaks at 30 ms with 4.7 µA in all. With IREF present the same long-step deck still runs the search at tt and freezes code 14 at 0.899 mA, as the cal bench does, so the step does not blind the DONE check.
