.subckt input_stage VDD VSS INP INN OUT TAIL BIAS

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

* miller compensation
* C_D is 21 pF, sized from the pair's gm at ff_cold (0.31 mS at gm/ID near 16, with 0.9 of nominal
* capacitance) for 2.6 MHz there and 2 MHz at typical, in four plates of 59 um a side
* the nulling resistor is near 1/gm of the second stage (1 kohm), so the zero sits far out
XRZ FIRST COMP VSS rppd w=1u l=4u b=0
XCD1 COMP OUT cap_cmim w=59u l=59u
XCD2 COMP OUT cap_cmim w=59u l=59u
XCD3 COMP OUT cap_cmim w=59u l=59u
XCD4 COMP OUT cap_cmim w=59u l=59u

* wire load estimate
* OUT includes the bottom plates of C_D
CWFIRST FIRST VSS 20f
CWTAIL TAIL VSS 50f
CWOUT OUT VSS 150f

.ends input_stage
