bias block currents and ready

* supply
vsupply vdd 0 {vdd}

* reference drawn out of the pin by a kit nmos mirror, as in the whole-circuit benches
vreference iref irefsink 0
ireference 0 refdiode 20u
xreferencediode refdiode refdiode 0 0 sg13_hv_nmos w=40u l=10u ng=4
xreferencesink irefsink refdiode 0 0 sg13_hv_nmos w=40u l=10u ng=4

* the blocks' nodes at their operating voltages, the tails where the input tail sits at ss_cold
vtailin tailin 0 {vdd/2 + 0.85}
vtailn tailn 0 {vdd/2 + 0.85}
vtailp tailp 0 {vdd/2 - 1.0}
vbiasin biasin 0 {vdd - 1.0}
vbiascmp biascmp 0 {vdd - 1.0}
vsense icmp 0 {vdd/2}

xdut vdd 0 iref ready tailin tailn tailp biasin biascmp icmp 0 vdd hold holdb bias
cready ready 0 20f

* slow supply ramp, up then down, with the outputs on resistors near their working voltages
vramp vddramp 0 pwl(0 0 1m {vdd} 1.2m {vdd} 2.2m 0)
xreferencesinkr irefr refdiode 0 0 sg13_hv_nmos w=40u l=10u ng=4
rtailinr tailinr 0 60k
rtailnr tailnr 0 60k
rtailpr vddramp tailpr 25k
rbiasinr vddramp biasinr 100k
rbiascmpr vddramp biascmpr 100k
rsenser icmpr 0 75k
xramp vddramp 0 irefr readyr tailinr tailnr tailpr biasinr biascmpr icmpr 0 vddramp holdr holdbr bias
creadyr readyr 0 20f

* reference pin open
vsupplyo vddo 0 {vdd}
vtailino tailino 0 {vdd/2 + 0.85}
vtailno tailno 0 {vdd/2 + 0.85}
vtailpo tailpo 0 {vdd/2 - 1.0}
vbiasino biasino 0 {vdd - 1.0}
vbiascmpo biascmpo 0 {vdd - 1.0}
vsenseo icmpo 0 {vdd/2}
xopen vddo 0 irefo readyo tailino tailno tailpo biasino biascmpo icmpo 0 vddo holdo holdbo bias
creadyo readyo 0 20f

* the open pin's leakage, to VDD where the unloaded reference diode leaves it
* without it IREF is held by femtoamps when cold, and newton finds no operating point
* 100 Gohm carries at most 36 pA, into the pin, so no copy conducts
rleako irefo vddo 100g

* start newton at the reference's working point, since from rest it fell back to a transient op
* it then takes 230 to 500 iterations over the corners, so allow 2000 as the crossings do
.nodeset v(iref)={vdd-1.01} v(refdiode)=0.90 v(irefo)={vdd}
.options itl1=2000

.control
op
let tailin_ua = i(vtailin) * 1e6
let tailn_ua = i(vtailn) * 1e6
let tailp_ua = -i(vtailp) * 1e6
let biasin_ua = -i(vbiasin) * 1e6
let biascmp_ua = -i(vbiascmp) * 1e6
let icmp_ua = i(vsense) * 1e6
let icmp_ratio_pct = icmp_ua / (i(vreference) * 1e6) * 100
let idd_ua = -i(vsupply) * 1e6 - tailin_ua - tailn_ua - icmp_ua
echo "tailin_ua = $&tailin_ua"
echo "tailn_ua = $&tailn_ua"
echo "tailp_ua = $&tailp_ua"
echo "biasin_ua = $&biasin_ua"
echo "biascmp_ua = $&biascmp_ua"
echo "icmp_ua = $&icmp_ua"
echo "icmp_ratio_pct = $&icmp_ratio_pct"
echo "idd_ua = $&idd_ua"

tran 1u 2.2m
let readyhalf = v(readyr) - v(vddramp) / 2
* the ramp's first 0.3 ms are skipped, since no level is defined below 1 V of supply
meas tran ready_vdd_v find v(vddramp) when readyhalf=0 rise=1 td=0.3m
meas tran ready_fall_vdd_v find v(vddramp) when readyhalf=0 fall=1 td=1.1m
meas tran ready_noiref_v find v(readyo) at=2.2m
.endc
.end
