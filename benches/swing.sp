minab output swing at 1 kHz, amplitude stepped within one run

.model minab_trim_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/minab_trim.vvp"]
.include ip/minab_analog.spice
.include ip/minab.spice
* enable raised during a 5 us supply ramp, so the search must wait for READY
.param ramp_time=5u enable_time=3u clock_start=2u clock_cycles=45 iref_current=20u

* relax the tolerances in this deck alone, whose limit lies far above the error that they add
.options reltol=1e-3 chgtol=1e-14 abstol=1e-10 vntol=1e-5
.include benches/calibrated.inc
* corners every 0.05 of the ramp up to 0.3 of its end, so the step restarts through the wake of the hv devices
* (see the note on the supply's wake)
vsupply VDD 0 pwl(0 0 {0.05*ramp_time} {0.05*vdd} {0.1*ramp_time} {0.1*vdd} {0.15*ramp_time} {0.15*vdd} {0.2*ramp_time} {0.2*vdd} {0.25*ramp_time} {0.25*vdd} {0.3*ramp_time} {0.3*vdd} {ramp_time} {vdd})

* 1.6, 2.0, then 2.2 to 2.7 Vpp in 0.1 V steps at the output, 1.5 periods each, so the last steps clip
* each step starts at a zero crossing, and the source gives 1% more for the 50 ohm ahead of the input resistor
.param start=50u
bsource VSRC 0 v = vdd/2 + (time > start) * sin(6.283185307179586*1k*(time - start)) *
+ (0.808 +
+ (time > start + 1.5m)*0.202 +
+ (time > start + 3m)*0.101 +
+ (time > start + 4.5m)*0.0505 +
+ (time > start + 6m)*0.0505 +
+ (time > start + 7.5m)*0.0505 +
+ (time > start + 9m)*0.0505 +
+ (time > start + 10.5m)*0.0505)

.control
save v(out)
* leave trtol at the 1 that ngspice sets for the co-simulation, since at 7 the run at ff_cold stopped on
* a too small timestep at 9.66 ms, where the clipped n side's stack recovers at the 2.6 Vpp step
* (swing at ff_cold, see the note on the swing run in clipping)

* a 1 us step at reltol 1e-3, since with the sense path at rest after DONE no zero crossing
* stops the run any more (swing at every corner, the swing of the CI run of 79929ac to 0.01 Vpp)
tran 1u 12.05m 0 1u
linearize v(out)
wrdata swing_out.txt v(out)
.endc
.end
