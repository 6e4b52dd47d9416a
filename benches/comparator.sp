comparator against 0.1 uA at the sense node

* supply
vsupply vdd 0 {vdd}

* sense node, 20 uA against 20 uA and the imbalance, each side about 1 Mohm
isource vdd sense 20u
rsource vdd sense 1meg
* the sink stands for M32S, behind the sense switch
isink device 0 20u
rsink device 0 1meg
cwire sense 0 0.5p

* imbalance steps from -0.1 uA to +0.1 uA at 10 us and back at 30 us, 10 ns edges
iimbalance sense 0 pwl(0 0.1u 10u 0.1u 10.01u -0.1u 30u -0.1u 30.01u 0.1u)

* reference
vref refsource 0 {vdd/2}
rref refsource ref 100

* bias from the bias block
ibias bias 0 10u

vmeter vdd vddcomparator 0
xdut vddcomparator 0 sense ref out bias vddcomparator vddcomparator device comparator

* down level shifter input
cload out 0 20f

* held, READY low with the bias present and the sense node high, the state of a power-up below READY's threshold
vsensehigh sensehighsource 0 {vdd - 0.3}
rsensehigh sensehighsource sensehigh 100
ibiasheld biasheld 0 10u
vmeterheld vdd vddheld 0
xheld vddheld 0 sensehigh ref outheld biasheld 0 vddheld sensehigh comparator
cloadheld outheld 0 20f

* at rest, SENSEON low once the trim is frozen, the sense node pulled up by the comparison copy
* and M32S's drain at VSS, the bias sink a kit nmos mirror so that the cut meets a real compliance
vmeterrest vdd vddrest 0
rsenserest vdd senserest 100k
irestreference 0 restdiode 10u
xrestdiode restdiode restdiode 0 0 sg13_hv_nmos w=20u l=4u ng=4
xrestsink biasrest restdiode 0 0 sg13_hv_nmos w=20u l=4u ng=4
xrest vddrest 0 senserest ref outrest biasrest vddrest 0 0 comparator
cloadrest outrest 0 20f

.control
tran 5n 50u
let outhalf = v(out) - v(vdd) / 2
meas tran rise_at when outhalf=0 rise=1 td=10u
meas tran fall_at when outhalf=0 fall=1 td=30u
let delay_rise_us = (rise_at - 10u) * 1e6
let delay_fall_us = (fall_at - 30u) * 1e6
echo "delay_rise_us = $&delay_rise_us"
echo "delay_fall_us = $&delay_fall_us"
* taken with OUT high, where the second stage carries its current
meas tran idd_avg avg i(vmeter) from=25u to=29u
let idd_ua = idd_avg * 1e6
echo "idd_ua = $&idd_ua"
* held, only the bias diode's 10 uA should flow
meas tran idd_held avg i(vmeterheld) from=25u to=29u
let idd_held_ua = idd_held * 1e6
echo "idd_held_ua = $&idd_held_ua"

* sense switch drop at the trip, the sink's 20 uA through it
let drop = v(sense) - v(device)
meas tran drop_avg avg drop from=25u to=29u
let switch_drop_mv = drop_avg * 1e3
echo "switch_drop_mv = $&switch_drop_mv"

* at rest, the comparator alone and the output held low
meas tran idd_rest avg i(vmeterrest) from=25u to=29u
let idd_rest_ua = idd_rest * 1e6
echo "idd_rest_ua = $&idd_rest_ua"
meas tran out_rest_v max v(outrest) from=25u to=29u
echo "out_rest_v = $&out_rest_v"
.endc
.end
