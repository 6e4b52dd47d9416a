minab rejection of the analog ground at 1 kHz

.include ip/minab_analog.spice

* supplies, VDD and VDDD steady against the board
* one source moves the IP's VSS and VSSO together against the board's ground
vsupply VDD 0 {vdd}
vlogic VDDD 0 {vddd}
vground CHIPGROUND 0 dc 0 ac 1

* mid-supply reference on the board
vmid MID 0 {vdd/2}
rref MID REF 100

* bias current drawn out of the pin by the board's kit nmos mirror
ireference 0 REFDIODE 20u
xreferencediode REFDIODE REFDIODE 0 0 sg13_hv_nmos w=40u l=10u ng=4
xreferencesink IREF REFDIODE 0 0 sg13_hv_nmos w=40u l=10u ng=4

* input through its source impedance, on the board
vsource VSRC 0 {vdd/2}
rsource VSRC VIN 50

* line load to the board's mid supply
rload OUT LOADMID 300
vload LOADMID 0 {vdd/2}
cload OUT 0 150p

* trim held at the start code as the logic's drivers hold it, a high bit on VDDD and a low bit on the IP's ground
vcode4 D4 VDDD 0
vcode3 D3 CHIPGROUND 0
vcode2 D2 CHIPGROUND 0
vcode1 D1 CHIPGROUND 0
vcode0 D0 CHIPGROUND 0

* trim frozen, so the sense path rests
vdone DONE VDDD 0

* awake, PD low on the IP's ground
vpowerdown PD CHIPGROUND 0

xdut VDD CHIPGROUND CHIPGROUND VDDD VIN REF OUT IREF D4 D3 D2 D1 D0 DONE CMP READY PD minab_analog

* logic input loads on the IP's ground
ccompare CMP CHIPGROUND 5f
cready READY CHIPGROUND 5f

.include benches/operating_point.inc

.control

save v(out)
ac dec 10 100 10k
meas ac out_db find vdb(out) at=1k
let psrr_vss_db = -out_db
echo "psrr_vss_db = $&psrr_vss_db"
.endc
.end
