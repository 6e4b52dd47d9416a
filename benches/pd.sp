minab supply current asleep, settled, with the clock stopped

.model minab_trim_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/minab_trim.vvp"]
.include ip/minab_analog.spice
.include ip/minab.spice
* the operating point is the settled sleep, with the clock and EN low and PD high
.param ramp_time=5u enable_time=1 clock_start=1 clock_cycles=1 iref_current=20u

* supplies
vsupply VDD 0 {vdd}
vlogic VDDD 0 {vddd}
vground_out VSSO 0 0

* mid-supply reference, the load's mid point and the input
vmid MID 0 {vdd/2}
rref MID REF 100
vload LOADMID 0 {vdd/2}
vsource VSRC 0 {vdd/2}

* asleep
vpowerdown POWERDOWNSOURCE 0 {vddd}

.include benches/whole.inc

* shunt every node with 10 Tohm, since with the bias off the tails, stacks and cascodes float on femtoamps
* when cold and newton found no operating point at ss_cold, and the shunts add at most a few nA to the reading
.options rshunt=1e13

* start newton from the sleep's levels, the bias off and the line gate closed
.nodeset v(iref)=0 v(xdut.xanalog.xbias.refgate)={vdd} v(xdut.xanalog.xbias.ngate)=0 v(xdut.xanalog.readya)=0
.nodeset v(xdut.xanalog.sleep)={vdd} v(xdut.xanalog.awake)=0 v(xdut.xanalog.hold)={vdd} v(xdut.xanalog.holdb)=0
.nodeset v(out)={vdd/2} v(xdut.xanalog.va)={vdd/2} v(xdut.xanalog.sum)={vdd/2}

.control
op
let vdd_ua = -i(vsupply)*1e6
let vddd_ua = -i(vlogic)*1e6
let sleep_ua = vdd_ua + vddd_ua
echo "vdd_ua = $&vdd_ua"
echo "vddd_ua = $&vddd_ua"
echo "sleep_ua = $&sleep_ua"
let out_v = v(out)
let va_v = v(xdut.xanalog.va)
echo "out_v = $&out_v"
echo "va_v = $&va_v"
.endc
.end
