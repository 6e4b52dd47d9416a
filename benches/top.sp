minab whole circuit, 2 Vpp at 1 kHz after calibration

.model minab_trim_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/minab_trim.vvp"]
.include ip/minab_analog.spice
.include ip/minab.spice
* enable raised during a 5 us supply ramp, so the search must wait for READY
.param ramp_time=5u enable_time=3u clock_start=2u
.include benches/calibrated.inc

* 2 Vpp at the output, held at mid supply until the search is done
* the 50 ohm source takes 1% of the swing ahead of the 5 kohm input resistor
vsource VSRC 0 sin({vdd/2} 1.01 1k 50u)

.control
save v(vin) v(out) v(done)
tran 0.2u 2.05m 0 1u
meas tran vin_pp pp v(vin) from=1.05m to=2.05m
meas tran out_pp pp v(out) from=1.05m to=2.05m
let gain_error_pct = abs(out_pp/vin_pp - 1)*100
echo "gain_error_pct = $&gain_error_pct"
meas tran done_v find v(done) at=1m
.endc
.end
