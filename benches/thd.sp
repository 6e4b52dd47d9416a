minab distortion at 5 kHz after calibration, 1.6 Vpp unless set

.model minab_trim_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/minab_trim.vvp"]
.include ip/minab_analog.spice
.include ip/minab.spice
* enable raised during a 5 us supply ramp, so the search must wait for READY
.param ramp_time=5u enable_time=3u clock_start=2u clock_cycles=45 iref_current=20u
.include benches/calibrated.inc
* corners every 0.05 of the ramp up to 0.3 of its end, so the step restarts through the wake of the hv devices
* (see the note on the supply's wake)
vsupply VDD 0 pwl(0 0 {0.05*ramp_time} {0.05*vdd} {0.1*ramp_time} {0.1*vdd} {0.15*ramp_time} {0.15*vdd} {0.2*ramp_time} {0.2*vdd} {0.25*ramp_time} {0.25*vdd} {0.3*ramp_time} {0.3*vdd} {ramp_time} {vdd})

* output amplitude in Vpp, 1.6 for the specification's row, and 1% more at the source for the 50 ohm
* ahead of the input resistor (make thd-points sets others with --at)
.param output_vpp=1.6
vsource VSRC 0 sin({vdd/2} {1.01*output_vpp/2} 5k 50u)

* looser tolerances shorten the run
.options reltol=1e-3 chgtol=1e-14 abstol=1e-10 vntol=1e-5

.control
save v(out)
* leave trtol at the 1 that ngspice sets for the co-simulation, since at 7 nine of the cal deck's 55 runs
* stopped on a too small timestep (see the note on the truncation tolerance under the co-simulation)

* a 1 us step at reltol 1e-3, since with the sense path at rest after DONE no zero crossing
* stops the run any more (thd at every corner, within 0.2 dB of the CI run of 79929ac)
tran 0.25u 650u 0 1u
linearize v(out)
wrdata thd_out.txt v(out)
.endc
.end
