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

* bias as the bias block gives it, from kit mirrors of the same sizes
* the tail copy is plain like XMTAILIN, so the tail loses headroom at low supply as it does on chip
itailref tailref 0 40u
xtailref tailref tailref vdd vdd sg13_hv_pmos w=80u l=4u ng=80
xtail tail tailref vdd vdd sg13_hv_pmos w=80u l=4u ng=80
ibiasref 0 biasref 10u
xbiasref biasref biasref 0 0 sg13_hv_nmos w=20u l=4u ng=4
xbias bias biasref 0 0 sg13_hv_nmos w=20u l=4u ng=4

* line gate open and first stage free, as once the output stage has taken over
xdut vdd 0 inp inn out tail bias out 0 vdd input_stage

* the output stage's error amplifier gates
cload out 0 2p

* start the operating point near mid supply, because from zero the solver can settle with TAIL hundreds of volts below ground
.nodeset v(tail)={vdd/2 + 0.9} v(out)={vdd/2} v(inn)={vdd/2}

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
