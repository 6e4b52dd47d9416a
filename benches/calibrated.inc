* logic supply, the deck sets VDD with its ramp, and the enable, clock and reference
vlogic VDDD 0 {vddd}
vground_out VSSO 0 0

* mid-supply reference and the load's mid point
vmid MID 0 {vdd/2}
rref MID REF 100
vload LOADMID 0 {vdd/2}

* awake throughout
vpowerdown POWERDOWNSOURCE 0 0

.include benches/whole.inc
