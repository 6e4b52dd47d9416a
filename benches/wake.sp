minab wake-up from a sleep with VA started at each rail, code 16

.include ip/minab_analog.spice
.param supply_ac=0 input_ac=0
.include benches/fixture.inc

* PD falls at 2 us through a kit buffer
vpowerdown POWERDOWNSOURCE 0 pwl(0 {vddd} 2u {vddd} 2.005u 0)
xpowerdownbuffer PD POWERDOWNSOURCE VDDD 0 sg13g2_buf_1

xdut VDD 0 VSSO VDDD VIN REF OUT IREF D4 D3 D2 D1 D0 DONE CMP READY PD minab_analog
ccompare CMP 0 5f
cready READY 0 5f

* relax the tolerances as the cal bench does, which reads settled levels the same way
.options reltol=1e-3 chgtol=1e-14 abstol=1e-10 vntol=1e-5

* VA starts at VSS in the first run and at VDD in the second, since an operating point hides a floating node
.param va_rail=0
.ic v(xdut.va)={va_rail*vdd}

* shunt every node with 10 Tohm, since with the bias off the tails, stacks and cascodes float on femtoamps
* when cold and newton found no operating point at ss_cold
.options rshunt=1e13

* start newton from the sleep's levels, the bias off and the line gate closed
.nodeset v(iref)=0 v(xdut.xbias.refgate)={vdd} v(xdut.xbias.ngate)=0 v(xdut.readya)=0
.nodeset v(xdut.sleep)={vdd} v(xdut.awake)=0 v(xdut.hold)={vdd} v(xdut.holdb)=0
.nodeset v(out)={vdd/2} v(xdut.sum)={vdd/2}

.control
save v(out) v(xdut.va) v(xdut.readya) i(vground_out)

* largest step 0.1 us, since at 0.2 us the run at ss_cold stopped on a too small timestep as READY rose,
* where no clock edge holds the step short (see the note on the wake-up's step)

* VA at VSS
tran 0.05u 14u 0 0.1u
meas tran out_final avg v(out) from=13u to=14u
let departure = (time gt 2u) * abs(v(out) - out_final)
meas tran excursion max departure from=2u to=14u
let unsettled = (time gt 2u) * (departure gt 10m)
meas tran settled_at when unsettled=0.5 fall=last
let low_excursion_mv = excursion*1e3
let low_settle_us = (settled_at - 2u)*1e6
meas tran va_start find v(xdut.va) at=0
echo "low_va_start_v = $&va_start"
echo "low_excursion_mv = $&low_excursion_mv"
echo "low_settle_us = $&low_settle_us"

* VA at VDD
alterparam va_rail=1
reset
tran 0.05u 14u 0 0.1u
meas tran out_final avg v(out) from=13u to=14u
let departure = (time gt 2u) * abs(v(out) - out_final)
meas tran excursion max departure from=2u to=14u
let unsettled = (time gt 2u) * (departure gt 10m)
meas tran settled_at when unsettled=0.5 fall=last
let high_excursion_mv = excursion*1e3
let high_settle_us = (settled_at - 2u)*1e6
meas tran va_start find v(xdut.va) at=0
echo "high_va_start_v = $&va_start"
echo "high_excursion_mv = $&high_excursion_mv"
echo "high_settle_us = $&high_settle_us"

* worse of the two
let excursion_mv = tran1.low_excursion_mv
if high_excursion_mv > tran1.low_excursion_mv
  let excursion_mv = high_excursion_mv
end
let settle_us = tran1.low_settle_us
if high_settle_us > tran1.low_settle_us
  let settle_us = high_settle_us
end
echo "excursion_mv = $&excursion_mv"
echo "settle_us = $&settle_us"
.endc
.end
