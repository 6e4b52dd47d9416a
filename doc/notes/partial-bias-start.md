# Starting the IREF ramp of the partial_bias bench

The first version of the bench's IREF ramp held VDD at 3.6 V from the start and took its initial state from an operating point with IREF at zero. With the output stage extracted (`signoff sim`), that operating point failed at ff_cold, where gmin stepping, source stepping and the transient operating point all stopped, and at ss_cold it needed the transient operating point, which can leave latches undefined. Where it converged, its result depended on the tolerances. At tt the deck that `signoff sim` wrote, run by ngspice, gave M32 189.8 µA with reltol 1e-4 and M31 145.8 µA with reltol 1e-3 as the figure, two different devices.

The cause is VA. With the bias missing, the input stage's output floats, and its level decides which error amplifier the followers drive once the tails start. Started from VSS (an .ic on VA, tt, extracted, reltol 1e-3), M32 reached 194.5 µA at 6.0 µA of IREF. Started from VDD, M31 reached 145.8 µA at 8.7 µA, just before READY rose. An .ic on VA made the operating point fail at ff_cold as well, so both starts cannot be run at every corner that way.

The IREF ramp now starts from no supply. VDD rises to 3.6 V in 10 µs with IREF missing, rests for 20 µs, and IREF then ramps from 0 to 20 µA in 100 µs. The operating point is then the trivial one at every corner, and VA settles between 0.18 V (ff_hot) and 0.45 V (ss_cold) before IREF arrives, so the ramp reads M32, 123 to 302 µA with the output stage extracted. The start from VA at VDD, which loads M31 instead, is not part of the bench.

In this fast ramp READYA follows VDD for a moment near 1.0 V at ss_hot, where the reference detector's long pull-up lags the supply. The bench therefore takes READYA's first rise only above 2 V of VDD when it times the threshold and looks for a fall back.

Counting READY as low below half of VDD put READY's own edge into the row, where the clamps let go by design and the output devices start to conduct. The figure then moved with the time step (at ss_hot, 36.7 µA with reltol 1e-4 and 11.6 µA with a 0.5 µs step, both at VDD 2.78 V, READY's threshold). The row now counts READYA below a tenth of VDD, which leaves the edge out but still counts any fall back after READY's first rise.

With the relative tolerance alone relaxed, the IREF run at ff_hot read 26.1 µA in M31 and 20.3 µA in M32 at 3.0 µs, while VDD passed 1.07 V in its 10 µs rise with IREF missing (extracted, `signoff sim`). The clamps are weak and lag a supply that fast. That rise only brings the bench to 3.6 V, so the IREF run is judged from 30 µs on, once VDD has settled, and the slow supply case is the first run's.
