model figures of the output stage, line load and feedback resistor, code 16

vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
vsso vsso 0 0

* tails as the bias block's plain copies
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

* input through 50 ohm
vin insrc 0 {vdd/2} ac 1
rin insrc in 50

* line load and the feedback resistor, to a mid-supply source
rload out mid 300
cload out 0 150p
rfeedback out mid 5k

* comparison input held at the trip point
vsense sense mid 0

xstage vdd 0 vsso in out out sense tailn tailp tn4 tn3 tn2 tn1 tn0 tp4 tp3 tp2 tp1 tp0 vdd output_stage

.control
set num_threads=1

* gain and bandwidth with its own loops closed
op
let half = v(mid)
let top = v(vdd)
set half = "$&half"
set top = "$&top"
ac dec 50 100 1g
let magnitude = mag(v(out)/v(insrc))
meas ac stage_gain find magnitude at=1k
let corner_level = stage_gain/sqrt(2)
meas ac stage_pole_hz when magnitude=corner_level fall=1
echo "stage_gain = $&stage_gain"
echo "stage_pole_hz = $&stage_pole_hz"

* clipping with the input stepped from mid supply to each rail
dc vin $half 0 -0.05
let clip_low_v = minimum(v(out))
echo "clip_low_v = $&clip_low_v"
dc vin $half $top 0.05
let clip_high_v = maximum(v(out))
echo "clip_high_v = $&clip_high_v"
.endc
.end
