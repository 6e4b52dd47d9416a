model figures of the quiescent current against trim code, line load and feedback resistor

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

* trim bits and their complements, set by alter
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

vin insrc 0 {vdd/2}
rin insrc in 50

rload out mid 300
cload out 0 150p
rfeedback out mid 5k

vsense sense mid 0

xstage vdd 0 vsso in out out sense tailn tailp tn4 tn3 tn2 tn1 tn0 tp4 tp3 tp2 tp1 tp0 vdd output_stage

.control
set num_threads=1
op
let top = v(vdd)
set top = "$&top"
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let bit = 16
  let rest = $code
  foreach index 4 3 2 1 0
    let level = 0
    if rest >= bit
      let level = $top
      let rest = rest - bit
    end
    let complement = $top - level
    alter vtn$index dc = $&level
    alter vtp$index dc = $&complement
    let bit = bit/2
  end
  op
  let iq_ua = i(vsso)*1e6
  echo "code $code iq_ua $&iq_ua"
end
.endc
.end
