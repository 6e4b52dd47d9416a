* bias current drawn out of the pin by a kit nmos mirror, large so its own mismatch stays near 0.2%
ireference 0 REFDIODE {iref_current}
xreferencediode REFDIODE REFDIODE 0 0 sg13_hv_nmos w=40u l=10u ng=4
xreferencesink IREF REFDIODE 0 0 sg13_hv_nmos w=40u l=10u ng=4

* input through its source impedance
rsource VSRC VIN 50

* line load to mid supply
rload OUT LOADMID 300
cload OUT 0 150p

* clock and enable through logic buffers
* give the clock a fixed count of cycles, which covers the search with ten to spare, so no edge slows the signal part of a run
vclock CLOCKSOURCE 0 pulse(0 {vddd} {clock_start} 5n 5n 495n 1u {clock_cycles})
xclockbuffer CLK CLOCKSOURCE VDDD 0 sg13g2_buf_1
venable ENABLESOURCE 0 pwl(0 0 {enable_time} 0 {enable_time + 5n} {vddd})
xenablebuffer EN ENABLESOURCE VDDD 0 sg13g2_buf_1

xpowerdownbuffer PD POWERDOWNSOURCE VDDD 0 sg13g2_buf_1

xdut VDD 0 VSSO VDDD VIN REF OUT IREF CLK EN DONE CODE4 CODE3 CODE2 CODE1 CODE0 PD minab

* logic pin loads
cdone DONE 0 10f
ccode4 CODE4 0 10f
ccode3 CODE3 0 10f
ccode2 CODE2 0 10f
ccode1 CODE1 0 10f
ccode0 CODE0 0 10f
