minab output noise density, resistors included

.include ip/minab_analog.spice
.param supply_ac=0 input_ac=1
.include benches/fixed_code.inc

.control

* take the operating point from a 20 us ramp of the sources held to 60 us, since gmin and source
* stepping fail on the whole circuit and the plain transient fallback stopped at tt
optran 0 0 0 100n 60u 20u

noise v(out) vsource lin 1 10k 10k
setplot noise1
let out_nv = onoise_spectrum*1e9
echo "out_nv = $&out_nv"
.endc
.end
