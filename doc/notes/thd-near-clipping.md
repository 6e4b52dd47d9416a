# THD run near clipping

`make thd-points` runs the thd deck at tt and VDD 3.0 V at eight output amplitudes, schematic with the output stage extracted. At 2.4 Vpp the run stopped on a too small timestep at 175.259 µs, on the rising flank of the output before its high peak, in two runs of the same deck. The runs at 2.2, 2.6 and 2.8 Vpp went through, so the stop belongs to the step control at this amplitude and not to clipping as such.

A hand run of that run folder's deck with a largest step of 0.5 µs in place of 1 µs went through in 212 s and read -62.1 dBc at 2.40 Vpp (ngspice, then meas/thd.py on its record). The deck keeps its 1 µs step, since the specification's row at 1.6 Vpp runs through at every corner with it, and the record keeps the stop. As in the swing run in clipping, the output stage near its rails is where the step control fails, and it stays a case for the redrawn output stage.

The stop was run again by hand from the run folder of `signoff sim signoff/minab.toml thd --corner tt --at vdd=3.0 --at output_vpp=2.4`, one change a run. With the deck's end at 640 µs and at 660 µs in place of 650 µs it stopped at the same 175.259 µs, and at 2.38 Vpp it stopped at 175.404 µs, while at 2.42 Vpp it ran through and read -54.3 dBc at 2.42 Vpp (meas/thd.py on its record). The stop therefore follows the circuit's state on that flank, where the output approaches its high clipping level, and not the end time. It is not mended here, since the event lies in the output stage, which is to be redrawn.
