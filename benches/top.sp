minab whole circuit, 2 Vpp at 1 kHz after calibration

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

* 2 Vpp at the output, held at mid supply until the search is done
* the 50 ohm source takes 1% of the swing ahead of the 5 kohm input resistor
vsource VSRC 0 sin({vdd/2} 1.01 1k 50u)

.control
save v(vin) v(out)
* leave trtol at the 1 that ngspice sets for the co-simulation, since at 7 nine of the cal deck's 55 runs
* stopped on a too small timestep (see the note on the truncation tolerance under the co-simulation)

* a 1 us step at reltol 1e-3, since with the sense path at rest after DONE no zero crossing
* stops the run any more (top at every corner, the gain error of the CI run of 79929ac to 0.0001%)
tran 0.2u 2.05m 0 1u
meas tran vin_pp pp v(vin) from=1.05m to=2.05m
meas tran out_pp pp v(out) from=1.05m to=2.05m
set swing = "$&out_pp"

* signed gain by least squares over the last period, so an output that is not inverted or is shifted fails
linearize v(vin) v(out)
let inside = time ge 1.05m
let vin_mean = mean(v(vin)*inside)/mean(inside)
let out_mean = mean(v(out)*inside)/mean(inside)
let vin_ac = (v(vin) - vin_mean)*inside
let out_ac = (v(out) - out_mean)*inside
let gain = mean(vin_ac*out_ac)/mean(vin_ac*vin_ac)
let residual = out_ac - gain*vin_ac
let fit_error_pct = 100*sqrt(mean(residual*residual)/mean(out_ac*out_ac))
let shift_mv = (out_mean - vin_mean)*1e3
echo "gain = $&gain"
echo "shift_mv = $&shift_mv"
echo "fit_error_pct = $&fit_error_pct"

* the error against -1, with any shift of more than 1% of the swing added
let shift_pct = 100*abs(out_mean - vin_mean)/$swing
let gain_error_pct = abs(gain + 1)*100 + (shift_pct gt 1)*shift_pct
echo "gain_error_pct = $&gain_error_pct"
.endc
.end
