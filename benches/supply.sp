minab supply current of each block at the start code, searching and at rest

.param supply_ac=0 input_ac=0
.include benches/fixture.inc

* awake
vpowerdown PD 0 0

* the blocks of minab_analog, each on its own supply branch
.subckt minab_branches VDD VSS VSSO VDDD VIN REF OUT IREF D4 D3 D2 D1 D0 DONE CMP READY PD
vinput VDD VDDINPUT 0
voutput VDD VDDOUTPUT 0
vbias VDD VDDBIAS 0
vcomparator VDD VDDCOMPARATOR 0
vshift VDD VDDSHIFT 0
xfeedback VIN SUM OUT VSS feedback
xinput VDDINPUT VSS REF SUM VA TAILIN BIASIN OUT HOLD HOLDB input_stage
xoutput VDDOUTPUT VSS VSSO VA OUT OUT SENSEDEVICE TAILN TAILP TN4 TN3 TN2 TN1 TN0 TP4 TP3 TP2 TP1 TP0 READYA output_stage
xbias VDDBIAS VSS IREF READYA TAILIN TAILN TAILP BIASIN BIASCMP SENSE SLEEP AWAKE HOLD HOLDB bias
xcomparator VDDCOMPARATOR VSS SENSE REF CMPA BIASCMP READYA SENSEON SENSEDEVICE comparator
xshift VDDSHIFT VSS VDDD D4 D3 D2 D1 D0 TN4 TN3 TN2 TN1 TN0 TP4 TP3 TP2 TP1 TP0 CMPA CMP READYA READY DONE SENSEON PD SLEEP AWAKE level_shift
.ends minab_branches

* named as in the fixed-code benches, so their nodesets apply
xdut VDD 0 VSSO VDDD VIN REF OUT IREF D4 D3 D2 D1 D0 DONE CMP READY PD minab_branches
ccompare CMP 0 5f
cready READY 0 5f

.include benches/operating_point.inc

.control

* at rest, DONE high
op
let rest_total_ua = -i(vsupply) * 1e6
let rest_comparator_ua = i(v.xdut.vcomparator) * 1e6
let rest_bias_ua = i(v.xdut.vbias) * 1e6
echo "rest_bias_ua = $&rest_bias_ua"
echo "rest_comparator_ua = $&rest_comparator_ua"
echo "rest_total_ua = $&rest_total_ua"

* searching, DONE low, the figures of the block table
* move the sense path's nodesets to their searching values first, as newton missed it from rest at ss_cold
alterparam searching=1
reset
alter vdone dc=0
op
let input_ua = i(v.xdut.vinput) * 1e6
let output_ua = i(v.xdut.voutput) * 1e6
let bias_ua = i(v.xdut.vbias) * 1e6
let comparator_ua = i(v.xdut.vcomparator) * 1e6
let shift_na = i(v.xdut.vshift) * 1e9
let output_pair_ua = i(vground_out) * 1e6
let total_ua = -i(vsupply) * 1e6
let rest_saving_ua = total_ua - op1.rest_total_ua
echo "input_ua = $&input_ua"
echo "output_ua = $&output_ua"
echo "output_pair_ua = $&output_pair_ua"
echo "bias_ua = $&bias_ua"
echo "comparator_ua = $&comparator_ua"
echo "shift_na = $&shift_na"
echo "total_ua = $&total_ua"
echo "rest_saving_ua = $&rest_saving_ua"
.endc
.end
