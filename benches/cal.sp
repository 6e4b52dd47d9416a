minab calibration from an enable raised during the supply ramp

.model minab_trim_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/minab_trim.vvp"]
.include ip/minab_analog.spice
.include ip/minab.spice
* enable raised during a 5 us supply ramp, so the search must wait for READY
.param ramp_time=5u enable_time=3u clock_start=2u clock_cycles=45 iref_current=20u

* relax the tolerances in this deck alone, which reads settled supply currents and runs at every mismatch sample
* keep chgtol at its default, since at 1e-13 the step grew across the fast edges of small nodes and
* stopped on a too small timestep, and keep gear, because trapezoidal integration stopped as well
.options reltol=1e-3 chgtol=1e-14 abstol=1e-10 vntol=1e-5
* shunt every node with 10 Tohm, since with the power-down switches in, sample 5 at ss_cold stopped on a too small
* timestep as READY's detector tripped, where nodes of the unbiased blocks float on femtoamps (see the note on the
* cal deck at READY's detector)
.options rshunt=1e13
.include benches/calibrated.inc
* corners every 0.05 of the ramp up to 0.3 of its end, so the step restarts through the wake of the hv devices
* (see the note on the supply's wake)
vsupply VDD 0 pwl(0 0 {0.05*ramp_time} {0.05*vdd} {0.1*ramp_time} {0.1*vdd} {0.15*ramp_time} {0.15*vdd} {0.2*ramp_time} {0.2*vdd} {0.25*ramp_time} {0.25*vdd} {0.3*ramp_time} {0.3*vdd} {ramp_time} {vdd})

vsource VSRC 0 {vdd/2}

.control
save v(en) v(done) v(code4) v(code3) v(code2) v(code1) v(code0) i(vground_out) i(vload) i(vsource) i(vsupply) i(vlogic)
save v(xdut.xanalog.sense) v(xdut.xanalog.sensedevice) @n.xdut.xanalog.xcomparator.xmsense.nsg13_hv_nmos[ids]

* leave trtol at the 1 that ngspice sets for the co-simulation, although 7 halved the run with the same figures,
* since at 7 mismatch samples stopped on a too small timestep as READY rose (cal at ss_cold, sample 5, and at
* ff_cold, sample 9), as others do at 1 (cal at ff_cold, samples 1, 3 and 8) until the detector is mended

* end 4 us after the latest DONE, which comes 33 us after EN since READY's rise is delayed by about 1 us,
* and read the currents settled from 38 us, since they settle within 2 us of DONE
tran 0.1u 40u 0 0.5u

* search time and code
meas tran en_up when v(en)=0.6 rise=1
meas tran done_up when v(done)=0.6 rise=1
let time_us = (done_up - en_up)*1e6
echo "time_us = $&time_us"
meas tran bit4 find v(code4) at=38u
meas tran bit3 find v(code3) at=38u
meas tran bit2 find v(code2) at=38u
meas tran bit1 find v(code1) at=38u
meas tran bit0 find v(code0) at=38u
let code = 16*(bit4 gt 0.6) + 8*(bit3 gt 0.6) + 4*(bit2 gt 0.6) + 2*(bit1 gt 0.6) + (bit0 gt 0.6)
echo "code = $&code"

* idle supply current after the search
meas tran idd_vdd avg i(vsupply) from=38u to=40u
meas tran idd_vddd avg i(vlogic) from=38u to=40u
let idd_ma = -(idd_vdd + idd_vddd)*1e3
echo "idd_ma = $&idd_ma"

* sense path at rest after DONE
meas tran sense_rest_v avg v(xdut.xanalog.sense) from=38u to=40u
echo "sense_rest_v = $&sense_rest_v"
meas tran sense_device_ua avg @n.xdut.xanalog.xcomparator.xmsense.nsg13_hv_nmos[ids] from=38u to=40u
let sense_rest_ua = sense_device_ua*1e6
echo "sense_rest_ua = $&sense_rest_ua"

* output device currents for the quiescent measurement
let current_n = i(vground_out)
let current_p = i(vground_out) + i(vload) + i(vsource)
wrdata cal_currents.txt current_n current_p
let pretrim_start = done_up - 22u
let pretrim_stop = done_up - 20u
echo $&pretrim_start $&pretrim_stop > pretrim_window.txt
.endc
.end
