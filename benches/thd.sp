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

* looser charge and absolute tolerances shorten the run
.options chgtol=1e-13 abstol=1e-10 vntol=1e-5

* keep the step at 1/200 of a period so the integration error stays under the distortion
.control
save v(out)
tran 0.5u 650u 0 0.5u
linearize v(out)
wrdata thd_out.txt v(out)
.endc
.end
