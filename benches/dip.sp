minab calibration through a short supply dip during the search

.model minab_trim_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/minab_trim.vvp"]
.include ip/minab_analog.spice
.include ip/minab.spice
* enable during the ramp as in the cal bench, clock run 40 cycles past the dip
.param ramp_time=5u enable_time=3u clock_start=2u clock_cycles=62 iref_current=20u

* relax the tolerances in this deck alone, which reads settled supply currents and runs at every mismatch sample
* keep chgtol at its default, since at 1e-13 the step grew across the fast edges of small nodes and
* stopped on a too small timestep, and keep gear, because trapezoidal integration stopped as well
.options reltol=1e-3 chgtol=1e-14 abstol=1e-10 vntol=1e-5
.include benches/calibrated.inc

* VDD falls to 2.0 V for 0.3 us in the middle of the bit 2 decision, below READY's threshold of 2.5 to 2.85 V
.param dip_start=22.3u
* corners every 0.05 of the ramp up to 0.3 of its end, so the step restarts through the wake of the hv devices
* (see the note on the supply's wake)
vsupply VDD 0 pwl(0 0 {0.05*ramp_time} {0.05*vdd} {0.1*ramp_time} {0.1*vdd} {0.15*ramp_time} {0.15*vdd} {0.2*ramp_time} {0.2*vdd} {0.25*ramp_time} {0.25*vdd} {0.3*ramp_time} {0.3*vdd} {ramp_time} {vdd} {dip_start} {vdd} {dip_start + 20n} 2.0 {dip_start + 0.3u} 2.0 {dip_start + 0.32u} {vdd})

vsource VSRC 0 {vdd/2}

.control
save v(en) v(done) v(xdut.ready) i(vground_out) i(vload) i(vsource)
* leave trtol at the 1 that ngspice sets for the co-simulation, since at 7 nine of the cal deck's 55 runs
* stopped on a too small timestep (see the note on the truncation tolerance under the co-simulation)

* end 4 us after the latest DONE, 31 us after READY's return near 22.7 us, since the current has settled
* by then (dip at ss_cold, the same current from 56 to 58 us as from 70 to 80 us)
tran 0.1u 58u 0 0.5u

* time from READY's last return to the frozen code
meas tran ready_down when v(xdut.ready)=0.5 fall=1 td=10u
meas tran ready_up when v(xdut.ready)=0.5 rise=last
meas tran done_up when v(done)=0.5 rise=last
let restarted = ready_up gt 10u
echo "restarted = $&restarted"
let time_us = (done_up - ready_up)*1e6
echo "time_us = $&time_us"

let current_n = i(vground_out)
let current_p = i(vground_out) + i(vload) + i(vsource)
wrdata dip_currents.txt current_n current_p
.endc
.end
