minab supply current and trim state with the bias current missing

.model minab_trim_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/minab_trim.vvp"]
.include ip/minab_analog.spice
.include ip/minab.spice
* enable raised during a 5 us supply ramp with IREF left open
.param ramp_time=5u enable_time=3u clock_start=2u clock_cycles=45 iref_current=0

* relax the tolerances in this deck alone, which reads settled supply currents over a long run
* keep chgtol at its default, since at 1e-13 the step grew across the fast edges of small nodes and
* stopped on a too small timestep, and keep gear, because trapezoidal integration stopped as well
.options reltol=1e-3 chgtol=1e-14 abstol=1e-10 vntol=1e-5
.include benches/calibrated.inc
* corners every 0.05 of the ramp up to 0.3 of its end, so the step restarts through the wake of the hv devices
* (see the note on the supply's wake)
vsupply VDD 0 pwl(0 0 {0.05*ramp_time} {0.05*vdd} {0.1*ramp_time} {0.1*vdd} {0.15*ramp_time} {0.15*vdd} {0.2*ramp_time} {0.2*vdd} {0.25*ramp_time} {0.25*vdd} {0.3*ramp_time} {0.3*vdd} {ramp_time} {vdd})

vsource VSRC 0 {vdd/2}

.control
save v(done) v(out) v(vddd) i(vsupply)
* leave trtol at the 1 that ngspice sets for the co-simulation, since at 7 nine of the cal deck's 55 runs
* stopped on a too small timestep (see the note on the truncation tolerance under the co-simulation)

* run 10 ms, long after the clock has stopped, so the floating nodes have settled
* leave out the largest step, so the step argument sets it, and the sources' edges still get their breakpoints
tran 10u 10m

* supply current once settled
meas tran idd_vdd avg i(vsupply) from=9m to=10m
let vdd_ma = -idd_vdd*1e3
echo "vdd_ma = $&vdd_ma"

* done level as a logic value
meas tran done_v max v(done) from=10u to=10m
meas tran logic_v find v(vddd) at=10m
let done = done_v gt 0.5*logic_v
echo "done = $&done"
meas tran out_v find v(out) at=10m
.endc
.end
