# Tolerances of the long transient benches

The cal bench runs at every mismatch sample of every corner, and with the output stage extracted each run took about 100 s at tt, most of the CI time. The run needed 24000 Newton iterations for 4048 time points, the same count as with the schematic, so the cost lay in the tolerances as much as in the extraction. Raising chgtol from 1e-14 to 1e-13 halved the iterations. With abstol 1e-10, vntol 1e-5 and trapezoidal integration as well, the run took 18 s (ngspice on the tt deck that `signoff sim` wrote, output stage extracted), and the code, the search time and both output-device currents stayed the same to 1 nA (14, 31.00 µs, 403.97 and 403.75 µA at tt).

The first clean-clone CI run with trapezoidal integration stopped on a too small timestep in three runs: the cal bench at ss_cold, mismatch sample 8, during the supply ramp, and the swing bench at ff_cold and ff_hot. Rerun by hand from the CI run's folder (output stage extracted), the same cal run passed with gear and the looser tolerances in 27 s, and with trapezoidal integration and chgtol alone in 21 s, with the same code and currents (7, 403.56 and 401.46 µA). The decks keep gear, since it never stopped on these circuits. The swing run at ff_cold, rerun the same way, then gave 2.59 Vpp as before the change, and the next clean-clone CI run (commit 493848b, extracted) met every row.

The decks that read settled currents or have limits far from their error (cal, dip, noref, ramp, swing, top) now set reltol 1e-3 with these tolerances. The thd deck sets the looser charge and absolute tolerances alone, and the loop bench sets them for its transient alone, which it also cut from six periods to three, measuring the last two as before.

Later circuits stopped on a too small timestep with these tolerances, at READY's trip during power-up and at the comparator's flip in the swing and top benches (see the note on the whole circuit's timestep failures). The long decks now keep chgtol at its default of 1e-14, the swing and top decks keep the configuration's reltol of 1e-4 with a largest step of 0.5 µs, and the thd deck a step of 0.25 µs, while abstol and vntol stay loose.
