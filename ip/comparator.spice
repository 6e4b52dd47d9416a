.subckt comparator VDD VSS INP INN OUT BIAS READY

* bias diode and copies
* 2 um fingers at 2 uA each, so a current is a finger count, 18 uA in all
XMDIODE BIAS BIAS VDD VDD sg13_hv_pmos w=10u l=2u ng=5
XMTAIL TAIL BIAS VDD VDD sg13_hv_pmos w=4u l=2u ng=2
XMLOAD SECOND BIAS VDD VDD sg13_hv_pmos w=4u l=2u ng=2

* input pair
* 20 um2 a side (1 mV of VT sigma) against 50 mV of signal, with only about 60 fF on SENSE
* the n-well rides on TAIL to avoid body effect
XMINP MIRROR INP TAIL TAIL sg13_hv_pmos w=10u l=2u ng=1
XMINN FIRST INN TAIL TAIL sg13_hv_pmos w=10u l=2u ng=1

* mirror load
* the diode sits on the INP side, so FIRST rises with INP
XMDIODEN MIRROR MIRROR VSS VSS sg13_hv_nmos w=4u l=4u ng=1
XMMIRROR FIRST MIRROR VSS VSS sg13_hv_nmos w=4u l=4u ng=1

* second stage
* twice the mirror at twice its current, so FIRST rests near the mirror voltage
XMSECOND RUN FIRST VSS VSS sg13_hv_nmos w=8u l=4u ng=2

* second stage cut while READY is low
* the hold then meets no opposing device, however high SENSE floats without IREF
* cut on the drain side, since with the cut in the source the whole-circuit transients stopped on
* timestep more often, at power-up at ff_cold among them
* 4 um at 0.45 um drops 1.4 mV at 4 uA, which the second stage's gain makes small
XMRUN SECOND READY RUN VSS sg13_hv_nmos w=4u l=0.45u ng=1

* hold while the bias is missing
* pull SECOND to VDD while READY is low, or it floats near mid-supply and the inverter draws 80 uA at ff_hot
XMHOLD SECOND READY VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1

* output inverter
* pmos twice the nmos for a mid-supply threshold, small because it drives one shifter gate
XMINVP OUT SECOND VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
XMINVN OUT SECOND VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1

* wire load estimate
CWFIRST FIRST VSS 10f
CWSECOND SECOND VSS 10f

* RUN gets one as well, since without it the swing bench at ss_cold stopped on timestep as SENSE crossed the trip
CWRUN RUN VSS 10f

.ends comparator
