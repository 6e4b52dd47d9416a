.subckt comparator VDD VSS INP INN OUT BIAS READY SENSEON DEVICE

* sense switch, M32S's drain reaches INP only while SENSEON is high
* open, M32S's drain falls to VSS and INP rises to VDD through the comparison copy, so the copy's branch rests
* 20 um at 0.45 um drops at most 9 mV at 20 uA with INP at REF (comparator bench, ss_hot), against 20 mV allowed
XMSENSE DEVICE SENSEON INP VSS sg13_hv_nmos w=20u l=0.45u ng=2

* bias diode and copies
* 2 um fingers at 2 uA each, so a current is a finger count, 18 uA in all
XMDIODE DIODE DIODE VDD VDD sg13_hv_pmos w=10u l=2u ng=5
XMTAIL TAIL DIODE VDD VDD sg13_hv_pmos w=4u l=2u ng=2
XMLOAD SECOND DIODE VDD VDD sg13_hv_pmos w=4u l=2u ng=2

* bias branch cut while SENSEON is low
* the series switch runs as a cascode of the bias block's sink, whose drain it holds a VGS below VDD
* the pull-up then turns the diode, the tail and the second stage's load off
XMBIASRUN DIODE SENSEON BIAS VSS sg13_hv_nmos w=2u l=0.45u ng=1 $ short, so 10 uA leaves the sink's drain well above its saturation voltage
XMBIASREST DIODE SENSEON VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 $ minimum, it holds a node that carries only leakage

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
* a second cut in series under SENSEON rests the stage once the trim code is frozen
XMRUN SECOND READY RUNSENSE VSS sg13_hv_nmos w=4u l=0.45u ng=1
XMRUNSENSE RUNSENSE SENSEON RUN VSS sg13_hv_nmos w=4u l=0.45u ng=1 $ as XMRUN, 1.4 mV more at 4 uA

* hold while the bias is missing
* pull SECOND to VDD while READY is low, or it floats near mid-supply and the inverter draws 80 uA at ff_hot
XMHOLD SECOND READY VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
XMHOLDSENSE SECOND SENSEON VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 $ as XMHOLD, it meets no opposing device once the stage is cut

* output inverter
* pmos twice the nmos for a mid-supply threshold, small because it drives one shifter gate
XMINVP OUT SECOND VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
XMINVN OUT SECOND VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1

* wire load estimate
CWFIRST FIRST VSS 10f
CWSECOND SECOND VSS 10f

* RUN gets one as well, since without it the swing bench at ss_cold stopped on timestep as SENSE crossed the trip
CWRUN RUN VSS 10f
CWRUNSENSE RUNSENSE VSS 10f
CWDIODE DIODE VSS 10f

.ends comparator
