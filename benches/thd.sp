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
* keep trtol at ngspice's default of 7, which ngspice lowers to 1 for the co-simulation unless told,
* since at 1 each clock edge took twice the timepoints (thd at tt, 102 against 43 s)
set xtrtol=7

* a 1 us step at reltol 1e-3, since with the sense path at rest after DONE no zero crossing
* stops the run any more (thd at every corner, within 0.2 dB of the CI run of 79929ac)
tran 0.25u 650u 0 1u
linearize v(out)
wrdata thd_out.txt v(out)
.endc
.end
