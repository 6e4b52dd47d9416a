minab output noise density, resistors included

.include ip/minab_analog.spice
.param supply_ac=0 input_ac=1
.include benches/fixed_code.inc

.control

noise v(out) vsource lin 1 10k 10k
setplot noise1
let out_nv = onoise_spectrum*1e9
echo "out_nv = $&out_nv"
.endc
.end
