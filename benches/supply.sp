minab supply current of each block at the start code

.param supply_ac=0 input_ac=0
.include benches/fixture.inc

* the blocks of minab_analog, each on its own supply branch
vinput VDD VDDINPUT 0
voutput VDD VDDOUTPUT 0
vbias VDD VDDBIAS 0
vcomparator VDD VDDCOMPARATOR 0
vshift VDD VDDSHIFT 0
xfeedback VIN SUM OUT 0 feedback
xinput VDDINPUT 0 REF SUM VA TAILIN BIASIN input_stage
xoutput VDDOUTPUT 0 VSSO VA OUT OUT SENSEDEVICE TAILN TAILP TN4 TN3 TN2 TN1 TN0 TP4 TP3 TP2 TP1 TP0 READYA output_stage
xbias VDDBIAS 0 IREF READYA TAILIN TAILN TAILP BIASIN BIASCMP SENSE bias
xcomparator VDDCOMPARATOR 0 SENSE REF CMPA BIASCMP READYA SENSEON SENSEDEVICE comparator
xshift VDDSHIFT 0 VDDD D4 D3 D2 D1 D0 TN4 TN3 TN2 TN1 TN0 TP4 TP3 TP2 TP1 TP0 CMPA CMP READYA READY DONE SENSEON level_shift

.control

* take the operating point from a 20 us ramp of the sources held to 60 us, since gmin and source
* stepping fail on the whole circuit and the plain transient fallback stopped at tt
optran 0 0 0 100n 60u 20u

op
let input_ua = i(vinput) * 1e6
let output_ua = i(voutput) * 1e6
let bias_ua = i(vbias) * 1e6
let comparator_ua = i(vcomparator) * 1e6
let shift_na = i(vshift) * 1e9
let output_pair_ua = i(vground_out) * 1e6
let total_ua = -i(vsupply) * 1e6
echo "input_ua = $&input_ua"
echo "output_ua = $&output_ua"
echo "output_pair_ua = $&output_pair_ua"
echo "bias_ua = $&bias_ua"
echo "comparator_ua = $&comparator_ua"
echo "shift_na = $&shift_na"
echo "total_ua = $&total_ua"
.endc
.end
