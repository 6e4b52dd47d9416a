minab rejection of the analog supply at 1 kHz

.include ip/minab_analog.spice
.param supply_ac=1 input_ac=0
.include benches/fixed_code.inc

.control

save v(out)
ac dec 10 100 10k
meas ac out_db find vdb(out) at=1k
let psrr_db = -out_db
echo "psrr_db = $&psrr_db"
.endc
.end
