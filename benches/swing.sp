minab output swing at 1 kHz, amplitude stepped within one run

.model minab_trim_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/minab_trim.vvp"]
.include ip/minab_analog.spice
.include ip/minab.spice
* enable raised during a 5 us supply ramp, so the search must wait for READY
.param ramp_time=5u enable_time=3u clock_start=2u clock_cycles=45 iref_current=20u

* relax the absolute tolerances in this deck alone, whose limit lies far above the error that they add
* keep reltol at the configuration's 1e-4 and the step at 0.5 us, since with either relaxed the run
* stopped on a too small timestep where SENSE swings through the comparator's trip at a zero crossing
.options chgtol=1e-14 abstol=1e-10 vntol=1e-5
.include benches/calibrated.inc
vsupply VDD 0 pwl(0 0 {ramp_time} {vdd})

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
tran 1u 12.05m 0 0.5u
linearize v(out)
wrdata swing_out.txt v(out)
.endc
.end
