minab open-loop gain and loop phase margin, 300 ohm and 150 pF load

.include ip/minab_analog.spice
.param supply_ac=0 input_ac=1
.include benches/fixed_code.inc

* second run injects a current at the output to read the feedback factor with the input quiet
iprobe 0 OUT dc 0 ac 0

.control

save v(out) v(xdut.sum) v(ref)
ac dec 20 1 100meg
let gain = -v(out)/(v(xdut.sum) - v(ref))
let gain_db = db(gain[0])
echo "gain_db = $&gain_db"
setplot ac1
alter vsource acmag=0
alter iprobe acmag=1
ac dec 20 1 100meg
let beta = (v(xdut.sum) - v(ref))/v(out)
let loop = ac1.gain * beta
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
wrdata ac_loop.txt loop_db loop_phase
meas ac ugf_hz when loop_db=0 fall=1
meas ac phase_at_ugf find loop_phase when loop_db=0 fall=1
let pm_deg = 180 + phase_at_ugf
echo "pm_deg = $&pm_deg"
.endc
.end
