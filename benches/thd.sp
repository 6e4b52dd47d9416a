minab distortion, 1.6 Vpp at 5 kHz after calibration

.model minab_trim_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/minab_trim.vvp"]
.include ip/minab_analog.spice
.include ip/minab.spice
* enable raised during a 5 us supply ramp, so the search must wait for READY
.param ramp_time=5u enable_time=3u clock_start=2u clock_cycles=45 iref_current=20u
.include benches/calibrated.inc
vsupply VDD 0 pwl(0 0 {ramp_time} {vdd})

* 1% more at the source for the 50 ohm ahead of the input resistor
vsource VSRC 0 sin({vdd/2} 0.808 5k 50u)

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
