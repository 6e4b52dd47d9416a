output stage loops broken at FB, phase margin at idle and 3.5 mA either way, own THD

vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
vsso vsso 0 0

* tails as the bias block's plain copies, so each pair loses its range as it would on chip
itailn tailnref 0 40u
xtailnref tailnref tailnref vdd vdd sg13_hv_pmos w=20u l=2u ng=2
xtailn tailn tailnref vdd vdd sg13_hv_pmos w=20u l=2u ng=2
itailp vdd tailpref 40u
xtailpref tailpref tailpref 0 0 sg13_hv_nmos w=10u l=2u
xtailp tailp tailpref 0 0 sg13_hv_nmos w=10u l=2u

* code 16
vtn4 tn4 0 {vdd}
vtn3 tn3 0 0
vtn2 tn2 0 0
vtn1 tn1 0 0
vtn0 tn0 0 0
vtp4 tp4 0 0
vtp3 tp3 0 {vdd}
vtp2 tp2 0 {vdd}
vtp1 tp1 0 {vdd}
vtp0 tp0 0 {vdd}

* input through 50 ohm, the sine acts in the transient alone
vin insrcdc 0 {vdd/2}
vsignal insrc insrcdc dc 0 sin(0 0.8 5k)
rin insrc in 50

* loop break, closed at dc by the inductor, driven at ac through the capacitor
* rclose shorts the break and cbreak is cleared for the distortion run
lbreak out fb 1g
cbreak fb inject 1
vinject inject 0 dc 0 ac 1
rclose out fb 1g

* line load and the feedback resistor, to a mid-supply source
rload out mid 300
cload out 0 150p
rfeedback out mid 5k

* comparison input held at the trip point
vsense sense mid 0

xstage vdd 0 vsso in fb out sense tailn tailp tn4 tn3 tn2 tn1 tn0 tp4 tp3 tp2 tp1 tp0 vdd output_stage

.control
set num_threads=1
op
let vmidsupply = v(mid)
set vmidsupply = "$&vmidsupply"

* idle
set target = "$vmidsupply"
repeat 5
  op
  let vnext = v(insrc) + ($target - v(out))*1.05
  alter vin dc = $&vnext
end
op
let iq_ua = i(vsso)*1e6
set iq_ua = "$&iq_ua"
ac dec 40 10k 1g
let loopgain = -v(out)/v(fb)
let phase = 180 + cph(loopgain)*180/pi
meas ac ugf_idle when vdb(out)=0 cross=1
meas ac pm_idle find phase when vdb(out)=0 cross=1
set pm_idle = "$&pm_idle"
set ugf_idle = "$&ugf_idle"

* 3.5 mA sourced, load at 283 ohm
let vtarget = $vmidsupply + 0.99
set target = "$&vtarget"
repeat 5
  op
  let vnext = v(insrc) + ($target - v(out))*1.05
  alter vin dc = $&vnext
end
ac dec 40 10k 1g
let loopgain = -v(out)/v(fb)
let phase = 180 + cph(loopgain)*180/pi
meas ac ugf_source when vdb(out)=0 cross=1
meas ac pm_source find phase when vdb(out)=0 cross=1
set pm_source = "$&pm_source"
set ugf_source = "$&ugf_source"

* 3.5 mA sunk
let vtarget = $vmidsupply - 0.99
set target = "$&vtarget"
repeat 5
  op
  let vnext = v(insrc) + ($target - v(out))*1.05
  alter vin dc = $&vnext
end
ac dec 40 10k 1g
let loopgain = -v(out)/v(fb)
let phase = 180 + cph(loopgain)*180/pi
meas ac ugf_sink when vdb(out)=0 cross=1
meas ac pm_sink find phase when vdb(out)=0 cross=1
set pm_sink = "$&pm_sink"
set ugf_sink = "$&ugf_sink"

* worst case
let pm_deg = $pm_idle
let ugf_mhz = $ugf_idle/1e6
if $pm_source < pm_deg
  let pm_deg = $pm_source
  let ugf_mhz = $ugf_source/1e6
end
if $pm_sink < pm_deg
  let pm_deg = $pm_sink
  let ugf_mhz = $ugf_sink/1e6
end
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "iq_ua = $iq_ua"

* unity-gain buffer at 3.0 V, 1.6 Vpp at 5 kHz
alter vdd dc = 3.0
alter vmid dc = 1.5
alter vtn4 dc = 3.0
alter vtp3 dc = 3.0
alter vtp2 dc = 3.0
alter vtp1 dc = 3.0
alter vtp0 dc = 3.0
alter rclose 1m
alter cbreak 1e-18
alter vin dc = 1.5
option chgtol=1e-13 abstol=1e-10 vntol=1e-5
tran 0.2u 0.6m 0 0.2u

* the stage's own distortion over the last two periods, by meas/thd.py
linearize v(out)
wrdata loop_out.txt v(out)
.endc

.end
