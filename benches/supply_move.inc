* the calibration fixture, with every mid-supply source following VDD/2 through the move
* the deck sets supply_first, where the search runs, and supply_second, where the current is read
* enable 2 us after the 5 us ramp, clock from 1 us before it for the search and ten cycles to spare
.param ramp_time=5u enable_time=7u clock_start=6u clock_cycles=40 iref_current=20u
* the post lines read the current from 40 to 48 us, before the move and 2 us after the latest DONE,
* and from 68 to 78 us, 10 us after its end, since the current settled within 2 us of the end at every corner
* (supply_rise at tt and ff_cold and supply_fall at ff_cold, the same currents as with the move at 60 us)
.param move_start=48u move_time=10u

* relax the tolerances as the cal bench does, which reads settled currents the same way
* keep chgtol at its default and gear, as the cal bench does
.options reltol=1e-3 chgtol=1e-14 abstol=1e-10 vntol=1e-5

* supplies
* corners every 0.05 of the ramp up to 0.3 of its end, so the step restarts through the wake of the hv devices
* (see the note on the supply's wake)
vsupply VDD 0 pwl(0 0 {0.05*ramp_time} {0.05*supply_first} {0.1*ramp_time} {0.1*supply_first} {0.15*ramp_time} {0.15*supply_first} {0.2*ramp_time} {0.2*supply_first} {0.25*ramp_time} {0.25*supply_first} {0.3*ramp_time} {0.3*supply_first} {ramp_time} {supply_first} {move_start} {supply_first} {move_start + move_time} {supply_second})
vlogic VDDD 0 {vddd}
vground_out VSSO 0 0

* mid-supply reference
vmid MID 0 pwl(0 0 {ramp_time} {supply_first/2} {move_start} {supply_first/2} {move_start + move_time} {supply_second/2})
rref MID REF 100

* input held at mid supply through its source impedance, and the load's mid point
vsource VSRC 0 pwl(0 0 {ramp_time} {supply_first/2} {move_start} {supply_first/2} {move_start + move_time} {supply_second/2})
vload LOADMID 0 pwl(0 0 {ramp_time} {supply_first/2} {move_start} {supply_first/2} {move_start + move_time} {supply_second/2})

* awake throughout
vpowerdown POWERDOWNSOURCE 0 0

.include benches/whole.inc

.control
save v(en) v(done) v(code4) v(code3) v(code2) v(code1) v(code0) i(vground_out) i(vload) i(vsource)
* leave trtol at the 1 that ngspice sets for the co-simulation, since at 3 and at 7 the run stopped on
* a too small timestep as READY rose (supply_rise at ff_cold, 4.37 us), where no clock edge holds the step short

tran 0.1u 78u 0 0.5u

* search time and code
meas tran en_up when v(en)=0.6 rise=1
meas tran done_up when v(done)=0.6 rise=1
let time_us = (done_up - en_up)*1e6
echo "time_us = $&time_us"
meas tran bit4 find v(code4) at=46u
meas tran bit3 find v(code3) at=46u
meas tran bit2 find v(code2) at=46u
meas tran bit1 find v(code1) at=46u
meas tran bit0 find v(code0) at=46u
let code = 16*(bit4 gt 0.6) + 8*(bit3 gt 0.6) + 4*(bit2 gt 0.6) + 2*(bit1 gt 0.6) + (bit0 gt 0.6)
echo "code = $&code"

* output device currents, before and after the move
let current_n = i(vground_out)
let current_p = i(vground_out) + i(vload) + i(vsource)
wrdata supply_currents.txt current_n current_p
.endc
