# Tolerances of the long transient benches

The cal bench runs at every mismatch sample of every corner, and with the output stage extracted each run took about 100 s at tt, most of the CI time. The run needed 24000 Newton iterations for 4048 time points, the same count as with the schematic, so the cost was the tolerances and not the extraction alone. Raising chgtol from 1e-14 to 1e-13 halved the iterations, and with abstol 1e-10, vntol 1e-5 and trapezoidal integration the extracted run took 18 s. The code, the search time and both output-device currents stayed the same to 1 nA (14, 31.00 µs, 403.97 and 403.75 µA at tt).

The decks that read settled currents or have limits far from their error (cal, dip, noref, ramp, swing, top) now set these tolerances. The thd deck sets them too, which moved its figure at tt from -92.0 to -92.5 dBc against a limit of -60 dBc, and the loop bench sets them for its transient alone, which it also cut from six periods to three, measuring the last two as before.
