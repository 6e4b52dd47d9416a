minab calibration through a power-up asleep and a sleep during the search

.model minab_trim_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/minab_trim.vvp"]
.include ip/minab_analog.spice
.include ip/minab.spice
* asleep through the supply ramp with EN raised during it, awake at 6 us, then asleep again for 2 us as the
* bit 3 decision begins, and the clock run 40 cycles past PD's last fall
.param ramp_time=5u enable_time=3u clock_start=2u clock_cycles=67 iref_current=20u
.param wake_first=6u sleep_start=26.3u sleep_end=28.3u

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
vpowerdown POWERDOWNSOURCE 0 pwl(0 {vddd} {wake_first} {vddd} {wake_first + 5n} 0 {sleep_start} 0 {sleep_start + 5n} {vddd} {sleep_end} {vddd} {sleep_end + 5n} 0)

.include benches/whole.inc

.control
save v(en) v(done) v(pd) v(xdut.ready) i(vground_out) i(vload) i(vsource)
* leave trtol at the 1 that ngspice sets for the co-simulation, since at 7 nine of the cal deck's 55 runs
* stopped on a too small timestep (see the note on the truncation tolerance under the co-simulation)

* end 4 us after the latest DONE, 30 us after READY's return near 30 us
tran 0.1u 64u 0 0.5u

* no decision while asleep before the first wake, and a search restarted by the second sleep
meas tran ready_first when v(xdut.ready)=0.5 rise=1
let held = ready_first gt 6u
echo "held = $&held"
meas tran ready_up when v(xdut.ready)=0.5 rise=last
meas tran done_up when v(done)=0.5 rise=last
let restarted = ready_up gt 28.3u
echo "restarted = $&restarted"
let time_us = (done_up - ready_up)*1e6
echo "time_us = $&time_us"

let current_n = i(vground_out)
let current_p = i(vground_out) + i(vload) + i(vsource)
wrdata sleep_search_currents.txt current_n current_p
.endc
.end
