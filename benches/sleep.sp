minab calibration, a sleep of 100 us with the clock stopped, and the wake-up

.model minab_trim_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/minab_trim.vvp"]
.include ip/minab_analog.spice
.include ip/minab.spice
* enable raised during a 5 us supply ramp as in the cal bench, the clock stopped at 47 us, after the latest DONE
* PD rises 1 us later and falls 100 us after that
.param ramp_time=5u enable_time=3u clock_start=2u clock_cycles=45 iref_current=20u
.param sleep_start=48u sleep_end=148u run_end=160u

* relax the tolerances as the cal bench does, which reads settled currents the same way
* keep chgtol at its default and gear, as the cal bench does
.options reltol=1e-3 chgtol=1e-14 abstol=1e-10 vntol=1e-5

* supplies
* corners every 0.05 of the ramp up to 0.3 of its end, so the step restarts through the wake of the hv devices
* (see the note on the supply's wake)
vsupply VDD 0 pwl(0 0 {0.05*ramp_time} {0.05*vdd} {0.1*ramp_time} {0.1*vdd} {0.15*ramp_time} {0.15*vdd} {0.2*ramp_time} {0.2*vdd} {0.25*ramp_time} {0.25*vdd} {0.3*ramp_time} {0.3*vdd} {ramp_time} {vdd})
vlogic VDDD 0 {vddd}
vground_out VSSO 0 0

* mid-supply reference, the load's mid point and the input
vmid MID 0 {vdd/2}
rref MID REF 100
vload LOADMID 0 {vdd/2}
vsource VSRC 0 {vdd/2}

* power-down
* corners every 0.1 us for 4 us after the wake, so the step restarts through READY's rise, where no clock edge
* holds it short (see the note on the wake-up's step)
vpowerdown POWERDOWNSOURCE 0 pwl(0 0 {sleep_start} 0 {sleep_start + 5n} {vddd} {sleep_end} {vddd} {sleep_end + 5n} 0
+ {sleep_end + 0.1u} 0 {sleep_end + 0.2u} 0 {sleep_end + 0.3u} 0 {sleep_end + 0.4u} 0 {sleep_end + 0.5u} 0 {sleep_end + 0.6u} 0 {sleep_end + 0.7u} 0 {sleep_end + 0.8u} 0 {sleep_end + 0.9u} 0 {sleep_end + 1.0u} 0 {sleep_end + 1.1u} 0 {sleep_end + 1.2u} 0 {sleep_end + 1.3u} 0 {sleep_end + 1.4u} 0 {sleep_end + 1.5u} 0 {sleep_end + 1.6u} 0 {sleep_end + 1.7u} 0 {sleep_end + 1.8u} 0 {sleep_end + 1.9u} 0 {sleep_end + 2.0u} 0 {sleep_end + 2.1u} 0 {sleep_end + 2.2u} 0 {sleep_end + 2.3u} 0 {sleep_end + 2.4u} 0 {sleep_end + 2.5u} 0 {sleep_end + 2.6u} 0 {sleep_end + 2.7u} 0 {sleep_end + 2.8u} 0 {sleep_end + 2.9u} 0 {sleep_end + 3.0u} 0 {sleep_end + 3.1u} 0 {sleep_end + 3.2u} 0 {sleep_end + 3.3u} 0 {sleep_end + 3.4u} 0 {sleep_end + 3.5u} 0 {sleep_end + 3.6u} 0 {sleep_end + 3.7u} 0 {sleep_end + 3.8u} 0 {sleep_end + 3.9u} 0 {sleep_end + 4.0u} 0)

.include benches/whole.inc

.control
save v(en) v(done) v(code4) v(code3) v(code2) v(code1) v(code0) v(out) v(xdut.ready) v(pd)
save i(vground_out) i(vload) i(vsource) i(vsupply) i(vlogic)
* leave trtol at the 1 that ngspice sets for the co-simulation, since at 7 nine of the cal deck's 55 runs
* stopped on a too small timestep (see the note on the truncation tolerance under the co-simulation)

tran 0.1u 160u 0 0.5u

* code and done before the sleep and after the wake
meas tran done_before find v(done) at=46u
meas tran bit4_before find v(code4) at=46u
meas tran bit3_before find v(code3) at=46u
meas tran bit2_before find v(code2) at=46u
meas tran bit1_before find v(code1) at=46u
meas tran bit0_before find v(code0) at=46u
meas tran done_after find v(done) at=159u
meas tran bit4_after find v(code4) at=159u
meas tran bit3_after find v(code3) at=159u
meas tran bit2_after find v(code2) at=159u
meas tran bit1_after find v(code1) at=159u
meas tran bit0_after find v(code0) at=159u
let half = 0.5
let code_before = 16*(bit4_before gt half) + 8*(bit3_before gt half) + 4*(bit2_before gt half) + 2*(bit1_before gt half) + (bit0_before gt half)
let code_after = 16*(bit4_after gt half) + 8*(bit3_after gt half) + 4*(bit2_after gt half) + 2*(bit1_after gt half) + (bit0_after gt half)
let changes = ((done_before gt half) ne (done_after gt half)) + ((bit4_before gt half) ne (bit4_after gt half)) + ((bit3_before gt half) ne (bit3_after gt half)) + ((bit2_before gt half) ne (bit2_after gt half)) + ((bit1_before gt half) ne (bit1_after gt half)) + ((bit0_before gt half) ne (bit0_after gt half))
let done_kept = done_after gt half
echo "code_before = $&code_before"
echo "code_after = $&code_after"
echo "done_kept = $&done_kept"
echo "changes = $&changes"

* supply current 90 us into the sleep
meas tran sleep_vdd avg i(vsupply) from=138u to=148u
meas tran sleep_vddd avg i(vlogic) from=138u to=148u
let sleep_ua = -(sleep_vdd + sleep_vddd)*1e6
echo "sleep_ua = $&sleep_ua"

* wake-up, from PD's fall to OUT within 10 mV of its final value and both devices within 368 to 432 uA
meas tran out_final avg v(out) from=159u to=160u
let current_n = i(vground_out)
let current_p = i(vground_out) + i(vload) + i(vsource)
let awake = time gt 148u
let outside = (abs(v(out) - out_final) gt 10m) + (current_n lt 368u) + (current_n gt 432u) + (current_p lt 368u) + (current_p gt 432u)
let unsettled = awake * (outside gt 0)
meas tran settled_at when unsettled=0.5 fall=last
let wake_us = (settled_at - 148u)*1e6
echo "wake_us = $&wake_us"
let departure = awake * abs(v(out) - out_final)
meas tran excursion max departure from=148u to=160u
let excursion_mv = excursion*1e3
echo "excursion_mv = $&excursion_mv"
meas tran iq_n_ua avg current_n from=159u to=160u
meas tran iq_p_ua avg current_p from=159u to=160u
.endc
.end
