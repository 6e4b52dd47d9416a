# Operating point of the ac bench with the sense path at rest

Once the sense path rested after DONE, `make model-thd` stopped at tt. It runs the model bench at VDD 3.0 V, and there the ac deck found no operating point: Newton failed and the transient operating point (a 20 µs ramp of the sources held to 60 µs, largest step 100 ns) stopped on a too small timestep in both of its ac analyses, so the bench printed no figure (`signoff sim signoff/minab.toml model --corner tt --at vdd=3.0`, output stage extracted). The other four corners at 3.0 V and all five at their nominal supply passed with the same deck. ngspice names no time for a transient operating point, so the stop could not be placed.

The runs below were made by hand on copies of the failing deck, one deck a run, output stage extracted, except the first, which is `signoff sim` of the ac bench on the circuit before the sense path rested.

| Change | Result at tt, 3.0 V |
|---|---|
| circuit before the sense path rested | passes, 105.06 dB, 911 kHz, 77.3° |
| DONE held low, so the sense path runs | passes, 105.06 dB, 914 kHz, 77.0° |
| held to 80 µs instead of 60 µs | stops |
| 10 fF on the comparator's TAIL and MIRROR, which rest on leakage | still in its first operating point after 10 minutes, stopped |
| largest step 50 ns | passes, 105.06 dB, 919 kHz, 77.5° |
| largest step 50 ns, held to 80 µs | ends on a wrong point, -24.9 dB and no crossing |
| the same ramp as a plain transient from zero | settles, OUT at 1.49994 V at 60 µs |

With a largest step of 50 ns in the ac deck itself, the model bench passed at all five corners at 3.0 V through `make model-thd`, but the ac bench at ff_cold and its nominal 3.6 V then stopped on a too small timestep, where it passes at 100 ns (`make plots`, extracted). The deck keeps its 100 ns step, since a smaller one only moves the failure to another corner, which points to the rested sense path and not to the bench. It stays open: the model-thd record and its curve are not made again, and the sense path's state after DONE needs a look for a node that rests without a defined level.

The small-signal benches now take their operating point from Newton at the resting equilibrium instead of a ramp (see the note on the Newton operating point of the small-signal benches). With that deck `make model-thd` ran at all five corners at VDD 3.0 V in 3.7 minutes, and `make plots` made the loop curve again, so both records show the present circuit.
