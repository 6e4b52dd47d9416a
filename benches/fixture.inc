* supplies
vsupply VDD 0 dc {vdd} ac {supply_ac}
vlogic VDDD 0 {vddd}
vground_out VSSO 0 0

* mid-supply reference
vmid MID 0 {vdd/2}
rref MID REF 100

* bias current drawn out of the pin by a kit nmos mirror, large so its own mismatch stays near 0.2%
ireference 0 REFDIODE 20u
xreferencediode REFDIODE REFDIODE 0 0 sg13_hv_nmos w=40u l=10u ng=4
xreferencesink IREF REFDIODE 0 0 sg13_hv_nmos w=40u l=10u ng=4

* input through its source impedance
vsource VSRC 0 dc {vdd/2} ac {input_ac}
rsource VSRC VIN 50

* line load to mid supply
rload OUT LOADMID 300
vload LOADMID 0 {vdd/2}
cload OUT 0 150p

* trim held at the start code
vcode4 D4 0 {vddd}
vcode3 D3 0 0
vcode2 D2 0 0
vcode1 D1 0 0
vcode0 D0 0 0

* trim frozen, so the sense path rests
vdone DONE 0 {vddd}
