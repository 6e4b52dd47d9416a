minab wake from a sleep at the start code, 300 ohm and 150 pF load

.include ip/minab_analog.spice
.param supply_ac=0 input_ac=0
.include benches/fixture.inc

* asleep from the operating point, PD falling at 2 us through a kit buffer
vpowerdown POWERDOWNSOURCE 0 pwl(0 {vddd} 2u {vddd} 2.005u 0)
xpowerdownbuffer PD POWERDOWNSOURCE VDDD 0 sg13g2_buf_1

xdut VDD 0 VSSO VDDD VIN REF OUT IREF D4 D3 D2 D1 D0 DONE CMP READY PD minab_analog
ccompare CMP 0 5f
cready READY 0 5f

* relax the tolerances as the wake bench does, which reads a settling of about 0.3 us
.options reltol=1e-3 chgtol=1e-14 abstol=1e-10 vntol=1e-5

* shunt every node with 10 Tohm, since with the bias off the tails, stacks and cascodes float on femtoamps
* when cold and newton found no operating point at ss_cold
.options rshunt=1e13

* start newton from the sleep's levels, the bias off and the hold closed
.nodeset v(iref)=0 v(xdut.xbias.refgate)={vdd} v(xdut.xbias.ngate)=0 v(xdut.readya)=0
.nodeset v(xdut.sleep)={vdd} v(xdut.awake)=0 v(xdut.hold)={vdd} v(xdut.holdb)=0
.nodeset v(out)={vdd/2} v(xdut.va)={vdd/2} v(xdut.sum)={vdd/2}

.control
set num_threads=1
save v(pd) i(vground_out)

* largest step 50 ns, so the current's rise of about 0.3 us spans six samples or more
tran 10n 10u 0 50n

* M32's current, VSSO's with nothing taken off, and PD for the time of its fall
wrdata wake_current.txt i(vground_out) v(pd)
.endc
.end
