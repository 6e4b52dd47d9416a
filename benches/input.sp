input stage open loop, 2 pF load

* supply and reference
vsupply vdd 0 {vdd}
vref refsource 0 {vdd/2}
rref refsource ref 100

* input through 50 ohm, ac on INP alone
vsignal signal 0 {vdd/2} ac 1
rsignal signal inp 50

* dc feedback holds the operating point, it is open above a few microhertz
rhold out inn 1g
chold inn ref 1

* bias from the bias block
* the sources are given a compliance of about 0.1 V like the copies they stand for, because an ideal
* tail source lets the operating point settle with TAIL far below ground
btail vdd tail i = 40u * tanh(max(v(vdd) - v(tail), 0) / 0.1)
bbias bias 0 i = 10u * tanh(max(v(bias), 0) / 0.1)

xdut vdd 0 inp inn out tail bias input_stage

* the output stage's error amplifier gates
cload out 0 2p

.control
op
let idd_ua = (-i(vsupply)) * 1e6
echo "idd_ua = $&idd_ua"
echo "out_v = $&v(out)"
echo "tail_v = $&v(tail)"

ac dec 50 0.01 1g
let gain = db(v(out)/v(signal))
let phase = 180 * cph(v(out)/v(signal)) / pi
meas ac gain_db find gain at=0.01
meas ac ugf_hz when gain=0
meas ac phase_ugf find phase when gain=0
let pm = 180 + phase_ugf
echo "pm_deg = $&pm"

* the first point of the sweep is 10 kHz
noise v(out) vsignal dec 10 10k 100k
setplot noise1
let noise_in_nv = inoise_spectrum[0] * 1e9
echo "noise_in_nv = $&noise_in_nv"
.endc
.end
