minab output devices while READY is low, through a slow VDD ramp and a slow IREF ramp

.include ip/minab_analog.spice

* first run, VDD from 0 to 3.0 V in 1 ms with IREF present
* the second brings VDD to 3.6 V in 10 us with IREF missing, rests 20 us, then ramps IREF from 0 to 20 uA in 100 us
* start it from no supply, because the operating point with the bias missing and VDD up failed at ff_cold,
* needed a transient one at ss_cold, and left the floating VA wherever the tolerances put it
.param supply_end=3.0 supply_ramp=1m
.param iref_start=20u iref_end=20u iref_delay=1u iref_ramp=100u

* keep the configuration's tolerances, since with the ramp bench's looser ones ngspice stopped on
* a too small timestep at READY's rise

* supplies, VDDD steady at its corner value
vsupply VDD 0 pwl(0 0 {supply_ramp} {supply_end})
vlogic VDDD 0 {vddd}
vground_out VSSO 0 0

* mid-supply reference, following the ramp
vmid MID 0 pwl(0 0 {supply_ramp} {supply_end/2})
rref MID REF 100

* bias current drawn out of the pin by a kit nmos mirror
ireference 0 REFDIODE pwl(0 {iref_start} {iref_delay} {iref_start} {iref_delay + iref_ramp} {iref_end})
xreferencediode REFDIODE REFDIODE 0 0 sg13_hv_nmos w=40u l=10u ng=4
xreferencesink IREFSINK REFDIODE 0 0 sg13_hv_nmos w=40u l=10u ng=4
vreference_meter IREF IREFSINK 0

* input at mid supply through its source impedance
* the meter reads the feedback resistor's current, which leaves through the input resistor
vsource VSRC 0 pwl(0 0 {supply_ramp} {supply_end/2})
rsource VSRC VINSOURCE 50
vfeedback_meter VIN VINSOURCE 0

* line load to mid supply, each element on its own meter
vload_meter OUT LOADR 0
rload LOADR LOADMID 300
vload LOADMID 0 pwl(0 0 {supply_ramp} {supply_end/2})
vcap_meter OUT LOADC 0
cload LOADC 0 150p

* trim held at the start code
vcode4 D4 0 {vddd}
vcode3 D3 0 0
vcode2 D2 0 0
vcode1 D1 0 0
vcode0 D0 0 0

* no search has run yet
vdone DONE 0 0

* awake
vpowerdown PD 0 0

* the blocks of minab_analog, with a meter between the input stage's line gate and OUT, since while READY is
* low the input stage holds the line through that gate and its current is no output device's
.subckt minab_metered VDD VSS VSSO VDDD VIN REF OUT IREF D4 D3 D2 D1 D0 DONE CMP READY PD
xfeedback VIN SUM OUT VSS feedback
xinput VDD VSS REF SUM VA TAILIN BIASIN LINE HOLD HOLDB input_stage
vline_meter LINE OUT 0
xoutput VDD VSS VSSO VA OUT OUT SENSEDEVICE TAILN TAILP TN4 TN3 TN2 TN1 TN0 TP4 TP3 TP2 TP1 TP0 READYA output_stage
xbias VDD VSS IREF READYA TAILIN TAILN TAILP BIASIN BIASCMP SENSE SLEEP AWAKE HOLD HOLDB bias
xcomparator VDD VSS SENSE REF CMPA BIASCMP READYA SENSEON SENSEDEVICE comparator
xshift VDD VSS VDDD D4 D3 D2 D1 D0 TN4 TN3 TN2 TN1 TN0 TP4 TP3 TP2 TP1 TP0 CMPA CMP READYA READY DONE SENSEON PD SLEEP AWAKE level_shift

* wire load estimates
cwire_sum SUM VSS 0.2p
cwire_va VA VSS 0.3p
cwire_sense SENSE VSS 0.1p
cwire_sensedevice SENSEDEVICE VSS 0.2p
cwire_senseon SENSEON VSS 20f
cwire_out OUT VSS 1p
cwire_ready READYA VSS 50f
cwire_sleep SLEEP VSS 20f
cwire_awake AWAKE VSS 20f
cwire_hold HOLD VSS 20f
cwire_holdb HOLDB VSS 20f
.ends minab_metered

xdut VDD 0 VSSO VDDD VIN REF OUT IREF D4 D3 D2 D1 D0 DONE CMP READY PD minab_metered
ccompare CMP 0 5f
cready READY 0 5f

.control
save v(vdd) v(vddd) v(ready) v(xdut.readya) i(vground_out) i(vload_meter) i(vcap_meter) i(vfeedback_meter) i(vreference_meter) i(v.xdut.vline_meter)

* supply ramp
* keep the step at 0.5 us, since with 2 us ngspice stopped on a too small timestep at READY's rise at three corners
tran 1u 1.05m 0 0.5u

* M32 is the VSSO current, M31 that plus every current leaving OUT less what the line gate brings in
* READY counts as low below a tenth of VDD, so its own edge, where the clamps let go by design, is left out,
* while a fall back after its first rise still counts
let device_n = i(vground_out)
let device_p = i(vground_out) + i(vload_meter) + i(vcap_meter) + i(vfeedback_meter) - i(v.xdut.vline_meter)
let device = 0.5*(device_n + device_p + abs(device_n - device_p))
let ready_low = v(xdut.readya) lt 0.1*v(vdd)
let held = device * ready_low
let ramp_device_ua = vecmax(held) * 1e6
let ramp_peak_vdd = vecmax(v(vdd) * (held ge vecmax(held)))
let risen = integ((v(xdut.readya) gt 0.5*v(vdd)) * (v(vdd) gt 2)) gt 0
let ready_vdd = vecmax(v(vdd) * (1 - risen))
let ready_relapse_us = vecmax(integ(ready_low * risen)) * 1e6
echo "ramp_device_ua = $&ramp_device_ua"
echo "ramp_peak_vdd = $&ramp_peak_vdd"
echo "ready_vdd = $&ready_vdd"
echo "ready_relapse_us = $&ready_relapse_us"
set ramp_result = "$&ramp_device_ua"

* logic-side ready while VDD is below 2.4 V
let early = (v(ready) gt 0.5*v(vddd)) * (v(vdd) lt 2.4)
let ready_early = vecmax(early)
echo "ready_early = $&ready_early"

* reference ramp at the top of the supply
alterparam supply_end=3.6
alterparam supply_ramp=10u
alterparam iref_start=0
alterparam iref_delay=30u
reset
tran 0.1u 140u 0 0.5u

let device_n = i(vground_out)
let device_p = i(vground_out) + i(vload_meter) + i(vcap_meter) + i(vfeedback_meter) - i(v.xdut.vline_meter)
let device = 0.5*(device_n + device_p + abs(device_n - device_p))
* judge only the ramp itself, once VDD has settled, since the 10 us rise to 3.6 V is not a slow supply
let ready_low = v(xdut.readya) lt 0.1*v(vdd)
let held = device * ready_low * (time ge 30u)
let reference_device_ua = vecmax(held) * 1e6
let reference_peak_iref_ua = vecmax(i(vreference_meter) * (held ge vecmax(held))) * 1e6
let risen = integ((v(xdut.readya) gt 0.5*v(vdd)) * (v(vdd) gt 2)) gt 0
let ready_iref_ua = vecmax(i(vreference_meter) * (1 - risen)) * 1e6
let reference_relapse_us = vecmax(integ(ready_low * risen)) * 1e6
echo "reference_device_ua = $&reference_device_ua"
echo "reference_peak_iref_ua = $&reference_peak_iref_ua"
echo "ready_iref_ua = $&ready_iref_ua"
echo "reference_relapse_us = $&reference_relapse_us"

* the larger of the two runs
let ramp_device_ua = $ramp_result
let device_ua = 0.5*(ramp_device_ua + reference_device_ua + abs(ramp_device_ua - reference_device_ua))
echo "device_ua = $&device_ua"
.endc
.end
