.include benches/fixture.inc

xdut VDD 0 VSSO VDDD VIN REF OUT IREF D4 D3 D2 D1 D0 DONE CMP READY minab_analog
ccompare CMP 0 5f
cready READY 0 5f


* start newton near the working point, which with the output stage extracted still rarely converges
* alone, and the benches that include this now take their operating point from a supply ramp instead,
* in runs that kept these lines
.options itl2=500
.nodeset v(OUT)={vdd/2} v(xdut.sum)={vdd/2} v(xdut.va)={vdd/2} v(READY)={vddd} v(xdut.readya)={vdd}
.nodeset v(xdut.xoutput.ngate)=0.74 v(xdut.xoutput.pgate)={vdd-0.8} v(xdut.xoutput.readyb)=0
.nodeset v(xdut.xoutput.nstack)=2.0 v(xdut.xoutput.pstack)={vdd-1.93} v(xdut.tailn)={vdd-1.0} v(xdut.tailp)=0.84
