minab level shifters, edges and static current

.include sg13g2_stdcell.spice

* supplies
vvdd VDD 0 {vdd}
vvddd VDDD 0 {vddd}
vsense VDDD VDDDSHIFT 0
vmidanalog MIDANALOG 0 {vdd/2}
vmidlogic MIDLOGIC 0 {vddd/2}

* trim code from stdcell buffers on the logic supply
vcode CODEIN 0 pulse(0 {vddd} 100n 0.2n 0.2n 900n 2u)
rcode CODEIN CODEBUF 50
XBUF4 D4 CODEBUF VDDD 0 sg13g2_buf_1
XBUF3 D3 CODEBUF VDDD 0 sg13g2_buf_1
XBUF2 D2 CODEBUF VDDD 0 sg13g2_buf_1
XBUF1 D1 CODEBUF VDDD 0 sg13g2_buf_1
XBUF0 D0 CODEBUF VDDD 0 sg13g2_buf_1
XBUFDONE DONE CODEBUF VDDD 0 sg13g2_buf_1
XBUFPD PDIN CODEBUF VDDD 0 sg13g2_buf_1

* comparator and ready outputs at VDD level
vdown DOWNIN 0 pulse(0 {vdd} 100n 5n 5n 900n 2u)
rcmp DOWNIN CMPIN 50
rready DOWNIN READYIN 50

XDUT VDD 0 VDDDSHIFT D4 D3 D2 D1 D0 TN4 TN3 TN2 TN1 TN0 TP4 TP3 TP2 TP1 TP0
+ CMPIN CMPOUT READYIN READYOUT DONE SENSEON PDIN SLEEP AWAKE level_shift

* K array switch gates, 0.3 pF at bit 4 halving down to bit 0
ctn4 TN4 0 300f
ctp4 TP4 0 300f
ctn3 TN3 0 150f
ctp3 TP3 0 150f
ctn2 TN2 0 75f
ctp2 TP2 0 75f
ctn1 TN1 0 37.5f
ctp1 TP1 0 37.5f
ctn0 TN0 0 18.75f
ctp0 TP0 0 18.75f

* sense switch and the comparator's cuts
csenseon SENSEON 0 60f

* the bias block's sleep switches
csleep SLEEP 0 60f
cawake AWAKE 0 60f

* stdcell inputs of the logic
XLOADCMP CMPLOAD CMPOUT VDDD 0 sg13g2_buf_1
XLOADREADY READYLOAD READYOUT VDDD 0 sg13g2_buf_1
ccmpwire CMPOUT 0 3f $ wire load estimate
creadywire READYOUT 0 3f $ wire load estimate

* ready with VDD missing and at 0.5 V, where the first inverter has no supply, logic supply up
vvddmissing VDDMISSING 0 0
vvddlow VDDLOW 0 0.5
XMISSING VDDMISSING 0 VDDD 0 0 0 0 0 TNM4 TNM3 TNM2 TNM1 TNM0 TPM4 TPM3 TPM2 TPM1 TPM0
+ 0 CMPMISSING 0 READYMISSING 0 SENSEONMISSING 0 SLEEPMISSING AWAKEMISSING level_shift
XLOW VDDLOW 0 VDDD 0 0 0 0 0 TNL4 TNL3 TNL2 TNL1 TNL0 TPL4 TPL3 TPL2 TPL1 TPL0
+ 0 CMPLOW 0 READYLOW 0 SENSEONLOW 0 SLEEPLOW AWAKELOW level_shift
XLOADMISSING READYMISSINGLOAD READYMISSING VDDD 0 sg13g2_buf_1
XLOADLOW READYLOWLOAD READYLOW VDDD 0 sg13g2_buf_1

.control
tran 0.1n 2u 0 0.5n

* up shifters, input crossing to output crossing at half of each supply
* Preset every crossing to 1 s before its meas, because a failed meas keeps the previous bit's value.
let up_rise = -1
let up_fall = -1
foreach bit 0 1 2 3 4
  let din_rise = 0
  let din_fall = 0
  let tn_rise = 1
  let tn_fall = 1
  let tp_rise = 1
  let tp_fall = 1
  meas tran din_rise when v(D$bit)=v(MIDLOGIC) rise=1
  meas tran din_fall when v(D$bit)=v(MIDLOGIC) fall=1
  meas tran tn_rise when v(TN$bit)=v(MIDANALOG) rise=1
  meas tran tn_fall when v(TN$bit)=v(MIDANALOG) fall=1
  meas tran tp_rise when v(TP$bit)=v(MIDANALOG) rise=1
  meas tran tp_fall when v(TP$bit)=v(MIDANALOG) fall=1
  let delay = tn_rise - din_rise
  if delay > up_rise
    let up_rise = delay
  end
  let delay = tp_rise - din_fall
  if delay > up_rise
    let up_rise = delay
  end
  let delay = tn_fall - din_fall
  if delay > up_fall
    let up_fall = delay
  end
  let delay = tp_fall - din_rise
  if delay > up_fall
    let up_fall = delay
  end
end

* sense enable, the complement of DONE
let din_rise = 0
let din_fall = 0
let tp_rise = 1
let tp_fall = 1
meas tran din_rise when v(DONE)=v(MIDLOGIC) rise=1
meas tran din_fall when v(DONE)=v(MIDLOGIC) fall=1
meas tran tp_rise when v(SENSEON)=v(MIDANALOG) rise=1
meas tran tp_fall when v(SENSEON)=v(MIDANALOG) fall=1
let delay = tp_rise - din_fall
if delay > up_rise
  let up_rise = delay
end
let delay = tp_fall - din_rise
if delay > up_fall
  let up_fall = delay
end

* down shifters
let down_rise = -1
let down_fall = -1
meas tran in_rise when v(DOWNIN)=v(MIDANALOG) rise=1
meas tran in_fall when v(DOWNIN)=v(MIDANALOG) fall=1
foreach node CMPOUT READYOUT
  let out_rise = 1
  let out_fall = 1
  meas tran out_rise when v($node)=v(MIDLOGIC) rise=1
  meas tran out_fall when v($node)=v(MIDLOGIC) fall=1
  let delay = out_rise - in_rise
  if delay > down_rise
    let down_rise = delay
  end
  let delay = out_fall - in_fall
  if delay > down_fall
    let down_fall = delay
  end
end

* static current with inputs high, then low
meas tran ivdd_high avg i(vvdd) from=0.8u to=0.95u
meas tran ivddd_high avg i(vsense) from=0.8u to=0.95u
meas tran ivdd_low avg i(vvdd) from=1.8u to=1.95u
meas tran ivddd_low avg i(vsense) from=1.8u to=1.95u
let idd_high = abs(ivdd_high) + abs(ivddd_high)
let idd_low = abs(ivdd_low) + abs(ivddd_low)
let idd_static = idd_high
if idd_low > idd_high
  let idd_static = idd_low
end

let up_rise_ns = up_rise * 1e9
let up_fall_ns = up_fall * 1e9
let down_rise_ns = down_rise * 1e9
let down_fall_ns = down_fall * 1e9
let idd_static_na = idd_static * 1e9
echo "up_rise_ns = $&up_rise_ns"
echo "up_fall_ns = $&up_fall_ns"
echo "down_rise_ns = $&down_rise_ns"
echo "down_fall_ns = $&down_fall_ns"
echo "idd_static_na = $&idd_static_na"

* ready level without a supply for its first inverter
meas tran ready_missing max v(READYMISSING) from=0.1u to=2u
meas tran ready_low max v(READYLOW) from=0.1u to=2u
let ready_unpowered_v = ready_missing
if ready_low > ready_missing
  let ready_unpowered_v = ready_low
end
echo "ready_unpowered_v = $&ready_unpowered_v"
.endc
.end
