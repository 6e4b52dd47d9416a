output stage quiescent current against trim code, drive at the rails, minimum current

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

* trim code 16, 15, 17, 0, 31 and 13 for 20 us each, 20 ns edges
vtn4 tn4 0 pwl(0 {vdd} 20u {vdd} 20.02u 0 40u 0 40.02u {vdd} 60u {vdd} 60.02u 0 80u 0 80.02u {vdd} 100u {vdd} 100.02u 0)
vtn3 tn3 0 pwl(0 0 20u 0 20.02u {vdd} 40u {vdd} 40.02u 0 80u 0 80.02u {vdd})
vtn2 tn2 0 pwl(0 0 20u 0 20.02u {vdd} 40u {vdd} 40.02u 0 80u 0 80.02u {vdd})
vtn1 tn1 0 pwl(0 0 20u 0 20.02u {vdd} 40u {vdd} 40.02u 0 80u 0 80.02u {vdd} 100u {vdd} 100.02u 0)
vtn0 tn0 0 pwl(0 0 20u 0 20.02u {vdd} 60u {vdd} 60.02u 0 80u 0 80.02u {vdd})
vtp4 tp4 0 pwl(0 0 20u 0 20.02u {vdd} 40u {vdd} 40.02u 0 60u 0 60.02u {vdd} 80u {vdd} 80.02u 0 100u 0 100.02u {vdd})
vtp3 tp3 0 pwl(0 {vdd} 20u {vdd} 20.02u 0 40u 0 40.02u {vdd} 80u {vdd} 80.02u 0)
vtp2 tp2 0 pwl(0 {vdd} 20u {vdd} 20.02u 0 40u 0 40.02u {vdd} 80u {vdd} 80.02u 0)
vtp1 tp1 0 pwl(0 {vdd} 20u {vdd} 20.02u 0 40u 0 40.02u {vdd} 80u {vdd} 80.02u 0 100u 0 100.02u {vdd})
vtp0 tp0 0 pwl(0 {vdd} 20u {vdd} 20.02u 0 60u 0 60.02u {vdd} 80u {vdd} 80.02u 0)

* input through 50 ohm, FB on OUT
vin insrc 0 {vdd/2}
rin insrc in 50

* line load and the feedback resistor, to a mid-supply source
rload out mid 300
cload out 0 150p
rfeedback out mid 5k

* output forcing for the drive and range runs, open until altered
vforce force 0 {vdd/2}
rforce out force 1g

* comparison input held at the trip point
vsense sense mid 0

xstage vdd 0 vsso in out out sense tailn tailp tn4 tn3 tn2 tn1 tn0 tp4 tp3 tp2 tp1 tp0 vdd output_stage

.control
set num_threads=1

* quiescent current against code, M31's current is M32's plus the load's
tran 20n 120u 0 20n
let supply_corner = v(vdd)[0]
let half_corner = supply_corner/2
set supply_corner = "$&supply_corner"
set half_corner = "$&half_corner"
let iout = i(vsso)
let ip = i(vsso) + (v(out) - v(mid))/300 + (v(out) - v(mid))/5e3
meas tran i16 avg iout from=15u to=20u
meas tran i15 avg iout from=35u to=40u
meas tran i17 avg iout from=55u to=60u
meas tran i0 avg iout from=75u to=80u
meas tran i31 avg iout from=95u to=100u
meas tran i13 avg iout from=115u to=120u
meas tran ip16 avg ip from=15u to=20u
meas tran ip0 avg ip from=75u to=80u
meas tran ip31 avg ip from=95u to=100u
meas tran isense avg i(vsense) from=15u to=20u
let iq_code16_ua = i16*1e6
let iq_code0_ua = i0*1e6
let iq_code31_ua = i31*1e6
let iqp_code16_ua = ip16*1e6
let iqp_code0_ua = ip0*1e6
let iqp_code31_ua = ip31*1e6
let step_pct = 100*(i15 - i17)/(2*i16)
let sense_ua = -isense*1e6
let sense_ratio = i16/(-isense)
echo "iq_code0_ua = $&iq_code0_ua"
echo "iq_code16_ua = $&iq_code16_ua"
echo "iq_code31_ua = $&iq_code31_ua"
echo "iqp_code0_ua = $&iqp_code0_ua"
echo "iqp_code16_ua = $&iqp_code16_ua"
echo "iqp_code31_ua = $&iqp_code31_ua"
echo "step_pct = $&step_pct"
echo "sense_ua = $&sense_ua"
echo "sense_ratio = $&sense_ratio"

* the law, I32 = (W/L)32/(W/L)11 (2 I6 - I9), holds where the follower runs at M10's density
* that is code 13, with 36 array fingers against 2 (2 I6 - I9) = 36 at 1 uA a finger
* the bench's 40 uA tail gives each load 22 uA, half the tail and two minimum-current fingers
let law_ua = (500/25)*(2*16 - 14)
let iq_code13_ua = i13*1e6
let law_error_pct = 100*(iq_code13_ua - law_ua)/law_ua
echo "law_ua = $&law_ua"
echo "iq_code13_ua = $&iq_code13_ua"
echo "law_error_pct = $&law_error_pct"

* quiescent current at code 16 from 3.0 to 3.6 V, the input and the load's mid point at half the supply
alter vdd dc = 3.0
alter vmid dc = 1.5
alter vin dc = 1.5
op
let iq_low = i(vsso)*1e6
set iq_low = "$&iq_low"
alter vdd dc = 3.6
alter vmid dc = 1.8
alter vin dc = 1.8
op
let iq_supply_change_pct = 100*(i(vsso)*1e6 - $iq_low)/$iq_low
echo "iq_supply_low_ua = $iq_low"
echo "iq_supply_change_pct = $&iq_supply_change_pct"
alter vdd dc = $supply_corner
alter vmid dc = $half_corner
alter vin dc = $half_corner

* both amplifiers' gains at code 16, OUT held at mid supply and IN moved by 1 mV
alter rforce 1m
op
let ngate_rest = v(xstage.ngate)
let pgate_rest = v(xstage.pgate)
set ngate_rest = "$&ngate_rest"
set pgate_rest = "$&pgate_rest"
let vstep = v(mid) + 1m
alter vin dc = $&vstep
op
let gain_n = (v(xstage.ngate) - $ngate_rest)/1m
let gain_p = (v(xstage.pgate) - $pgate_rest)/1m
echo "gain_n = $&gain_n"
echo "gain_p = $&gain_p"

* sink at OUT 0.5 V and source at OUT 2.5 V, IN 0.3 V past OUT
alter vforce dc = 0.5
alter vin dc = 0.2
op
let sink_ma = i(vsso)*1e3
echo "sink_ma = $&sink_ma"
alter vforce dc = 2.5
alter vin dc = 2.8
op
let source_ma = (i(vsso) + i(vforce) + (v(out) - v(mid))/300 + (v(out) - v(mid))/5e3)*1e3
echo "source_ma = $&source_ma"

* minimum current, OUT held 0.3 V from a rail where one pair has lost its range, IN on OUT
let vtop = v(vdd) - 0.3
alter vforce dc = $&vtop
alter vin dc = $&vtop
op
let iq_min_n_ua = i(vsso)*1e6
set iq_min_n_ua = "$&iq_min_n_ua"
alter vforce dc = 0.3
alter vin dc = 0.3
op
let iq_min_p_ua = (i(vsso) + i(vforce) + (v(out) - v(mid))/300 + (v(out) - v(mid))/5e3)*1e6
let iq_min_ua = $iq_min_n_ua
if iq_min_p_ua < iq_min_ua
  let iq_min_ua = iq_min_p_ua
end
echo "iq_min_n_ua = $iq_min_n_ua"
echo "iq_min_p_ua = $&iq_min_p_ua"
echo "iq_min_ua = $&iq_min_ua"
.endc

.end
