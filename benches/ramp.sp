minab calibration after a slow supply ramp, enable raised once VDD has settled

.model minab_trim_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/minab_trim.vvp"]
.include ip/minab_analog.spice
.include ip/minab.spice
* 1 ms supply ramp, enable 2 us after it ends
.param ramp_time=1m enable_time=1.002m clock_start=1.001m clock_cycles=45 iref_current=20u

* relax the tolerances in this deck alone, which reads settled supply currents and runs at every mismatch sample
* keep chgtol at its default, since at 1e-13 the step grew across the fast edges of small nodes and
* stopped on a too small timestep, and keep gear, because trapezoidal integration stopped as well
.options reltol=1e-3 chgtol=1e-14 abstol=1e-10 vntol=1e-5
.include benches/calibrated.inc
vsupply VDD 0 pwl(0 0 {ramp_time} {vdd})

vsource VSRC 0 {vdd/2}

.control
save v(en) v(done) i(vground_out) i(vload) i(vsource)
* leave trtol at the 1 that ngspice sets for the co-simulation, since at 7 nine of the cal deck's 55 runs
* stopped on a too small timestep (see the note on the truncation tolerance under the co-simulation)

* end 4 us after the latest DONE, which comes 31 us after EN, since the current has settled by then
* (ramp at ss_cold, the same current from 1.035 to 1.037 ms as from 1.055 to 1.065 ms)
tran 1u 1.037m 0 1u
meas tran en_up when v(en)=0.6 rise=1
meas tran done_up when v(done)=0.6 rise=1
let time_us = (done_up - en_up)*1e6
echo "time_us = $&time_us"
let current_n = i(vground_out)
let current_p = i(vground_out) + i(vload) + i(vsource)
wrdata ramp_currents.txt current_n current_p
.endc
.end
