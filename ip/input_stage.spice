.subckt input_stage VDD VSS INP INN OUT TAIL BIAS LINE HOLD HOLDB

* input pair
* 400 um2 a side for flicker noise and 0.32 mV of pair offset sigma, wide for gm/ID near 13 at 20 uA
* the n-well rides on TAIL to avoid body effect, which keeps VSG low with the tail copy near VDD
XM1 FIRST INP TAIL TAIL sg13_hv_pmos w=200u l=2u ng=10
XM2 MIRROR INN TAIL TAIL sg13_hv_pmos w=200u l=2u ng=10

* mirror load
* 400 um2 a side adds 0.23 mV of offset sigma, and its VGS at 20 uA tracks that of XM6 at 150 uA
* within 35 mV over the corners, which keeps the systematic offset near 0.05 mV
* the diode sits on the INN side, so OUT is non-inverting from INP
XM3 MIRROR MIRROR VSS VSS sg13_hv_nmos w=40u l=10u ng=4
XM4 FIRST MIRROR VSS VSS sg13_hv_nmos w=40u l=10u ng=4

* second stage
* gm/ID near 7 at 150 uA, so it stays saturated with OUT down to 0.4 V
XM6 OUT FIRST VSS VSS sg13_hv_nmos w=80u l=2u ng=8

* current-source load, 15 times the bias diode
* 240/2 keeps VSD saturation under 0.4 V at 150 uA, so OUT reaches 2.6 V at VDD 3.0 V
XM7 OUT BIAS VDD VDD sg13_hv_pmos w=240u l=2u ng=24
XM8 BIAS BIAS VDD VDD sg13_hv_pmos w=16u l=2u ng=2

* start capacitor, 3 pF slows XM7's turn-on to the mirror's, which charges C_D's plate through XMSETTLE
* without it XM7 came up first on a wake and pushed 150 uA into the line, 60 to 86 mV on OUT (wake, five corners)
XCSTART BIAS VDD cap_cmim w=45u l=45u

* miller compensation
* C_D is 21 pF, sized from the pair's gm at ff_cold (0.31 mS at gm/ID near 16, with 0.9 of nominal
* capacitance) for 2.6 MHz there and 2 MHz at typical, in four plates of 59 um a side
* the nulling resistor is near 1/gm of the second stage (1 kohm), so the zero sits far out
XRZ FIRST COMP VSS rppd w=1u l=4u b=0
XCD1 COMP OUT cap_cmim w=59u l=59u
XCD2 COMP OUT cap_cmim w=59u l=59u
XCD3 COMP OUT cap_cmim w=59u l=59u
XCD4 COMP OUT cap_cmim w=59u l=59u

* line gate, OUT onto the line while HOLD is high
* it keeps the loop closed through the feedback resistor while READY clamps the output devices, and while the
* tail is off in sleep it ties OUT to the line, so OUT never drifts to a rail
* it opens with the first stage's hold as READY completes its rise (see the bias block's HOLD)
* wide enough to pass the second stage's 150 uA with 25 mV across it (wake at tt), short so its charge kick at
* opening is a few mV on OUT
XMLINEN OUT HOLD LINE VSS sg13_hv_nmos w=20u l=0.45u ng=2
XMLINEP OUT HOLDB LINE VDD sg13_hv_pmos w=40u l=0.45u ng=4

* first stage held at its resting level while HOLD is high
* FIRST on the mirror diode sets XM6 to the current of XM7, and with the tail off both rest near VSS, so the line
* sees no path through the line gate, where a floating FIRST let XM6 sink 0.85 mA from it (pd at tt)
* it also keeps C_D charged to its working voltage, where a FIRST started from VSS took 2.5 us to slew up at tt
* 2 um at 0.45 um is a few kohm, below the diode's 1/gm, and its charge at opening is a few fC
XMSETTLE FIRST HOLD MIRROR VSS sg13_hv_nmos w=2u l=0.45u ng=1

* wire load estimate
* OUT includes the bottom plates of C_D
CWFIRST FIRST VSS 20f
CWTAIL TAIL VSS 50f
CWOUT OUT VSS 150f

.ends input_stage
