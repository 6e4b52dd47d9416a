* supplies
vsupply VDD 0 dc {vdd} ac {supply_ac}
vlogic VDDD 0 {vddd}
vground_out VSSO 0 0

* reference and bias current
vmid MID 0 {vdd/2}
rref MID REF 100
* give the sink 0.1 V of compliance, since an ideal one finds false operating points
breference IREF 0 i = 20u*tanh(max(v(IREF), 0)/0.1)

* input through its source impedance
vsource VSRC 0 dc {vdd/2} ac {input_ac}
rsource VSRC VIN 50

* line load to mid supply
rload OUT LOADMID 300
vload LOADMID 0 {vdd/2}
cload OUT 0 150p

* trim held at the start code
vcode4 D4 0 {vddd}
vcode3 D3 0 0
vcode2 D2 0 0
vcode1 D1 0 0
vcode0 D0 0 0
