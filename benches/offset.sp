minab input offset with the input at the reference

.include ip/minab_analog.spice
.param supply_ac=0 input_ac=0
.include benches/fixed_code.inc

* the noise gain is 2, so the output sits 2 Vos from the reference
.control
save v(out) v(ref)

* power up from a dead circuit, as the operating point of the whole circuit fails at some mismatch samples
let supply = @vsupply[dc]
alter @vsupply[pwl] = [ 0 0 2u $&supply ]

* settled offset
tran 0.1u 30u 0 0.2u
meas tran out_v avg v(out) from=25u to=30u
meas tran ref_v avg v(ref) from=25u to=30u
let vos_mv = (out_v - ref_v)/2*1e3
echo "vos_mv = $&vos_mv"
.endc
.end
