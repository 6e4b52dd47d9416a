model figures of the input stage, 2 pF load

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

* bias from kit mirrors of the bias block's sizes, the tail read through vtail
itailref tailref 0 40u
xtailref tailref tailref vdd vdd sg13_hv_pmos w=80u l=4u ng=80
xtail tailsource tailref vdd vdd sg13_hv_pmos w=80u l=4u ng=80
vtail tailsource tail 0
ibiasref 0 biasref 10u
xbiasref biasref biasref 0 0 sg13_hv_nmos w=20u l=4u ng=4
xbias bias biasref 0 0 sg13_hv_nmos w=20u l=4u ng=4

* line gate open and first stage free, as once the output stage has taken over
xdut vdd 0 inp inn out tail bias out 0 vdd input_stage

* the output stage's error amplifier gates
cload out 0 2p

* copies of C_D's plates as the netlist draws them, driven on their own, written by the model bench
vplates plates 0 dc 0 ac 1
.include plates.inc

* the pair's output, free in the first runs, then held at its operating point for gm alone
* reach FIRST by its flattened name, since the subcircuit has no port there
cfirst xdut.first firstheld 1e-18
vfirst firstheld 0 0

.nodeset v(tail)={vdd/2 + 0.9} v(out)={vdd/2} v(inn)={vdd/2}

.control
op
let tail_ua = i(vtail)*1e6
echo "tail_ua = $&tail_ua"

* dc gain, the gain at 100 kHz for the record, and the second pole from the excess phase at unity gain
ac dec 50 0.01 1g
let gain = db(v(out)/v(signal))
let phase = 180 * cph(v(out)/v(signal)) / pi
let magnitude = mag(v(out)/v(signal))
meas ac dc_gain_db find gain at=0.01
meas ac gain_100k find magnitude at=100k
meas ac unity_hz when gain=0
meas ac phase_unity find phase when gain=0
echo "dc_gain_db = $&dc_gain_db"
echo "gain_100k = $&gain_100k"
echo "unity_hz = $&unity_hz"
echo "phase_unity = $&phase_unity"
let plates_magnitude = mag(i(vplates))
meas ac plates_current find plates_magnitude at=1meg
let c_d_pf = plates_current/(2*pi*1meg)*1e12
echo "c_d_pf = $&c_d_pf"

* gm as the pair's current into FIRST held, so C_D takes no part
alter cfirst 1
ac lin 1 100k 100k
let gm_ms = -real(i(vfirst)/v(inp))*1e3
echo "gm_ms = $&gm_ms"
.endc
.end
