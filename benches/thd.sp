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

* looser absolute tolerances shorten the run
.options chgtol=1e-14 abstol=1e-10 vntol=1e-5

* keep the step at 1/800 of a period, since at 1/400 the run at ss_cold stopped on a too small timestep
* at a zero crossing of the output
.control
save v(out)
tran 0.25u 650u 0 0.25u
linearize v(out)
wrdata thd_out.txt v(out)
.endc
.end
