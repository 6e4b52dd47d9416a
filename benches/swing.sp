minab output swing at 1 kHz, amplitude stepped within one run

.model minab_trim_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/minab_trim.vvp"]
.include ip/minab_analog.spice
.include ip/minab.spice
* enable raised during a 5 us supply ramp, so the search must wait for READY
.param ramp_time=5u enable_time=3u clock_start=2u
.include benches/calibrated.inc

* 1.6, 2.0, 2.2 and 2.4 Vpp at the output for two periods each, stepped at zero crossings after the search
* the source gives 1% more for the 50 ohm ahead of the input resistor
.param start=50u
bsource VSRC 0 v = vdd/2 + (time > start) * sin(6.283185307179586*1k*(time - start)) *
+ (time < start + 2m ? 0.808 : (time < start + 4m ? 1.01 : (time < start + 6m ? 1.111 : 1.212)))

.control
save v(out)
tran 1u 8.05m 0 1u
linearize v(out)
wrdata swing_out.txt v(out)
.endc
.end
