minab input offset with the input at the reference

.include ip/minab_analog.spice
.param supply_ac=0 input_ac=0
.include benches/fixed_code.inc

* the noise gain is 2, so the output sits 2 Vos from the reference
.control
op
let vos_mv = (v(out) - v(ref))/2*1e3
echo "vos_mv = $&vos_mv"
.endc
.end
