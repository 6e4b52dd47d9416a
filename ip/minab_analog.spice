.subckt minab_analog VDD VSS VSSO VDDD VIN REF OUT IREF D4 D3 D2 D1 D0 DONE CMP READY PD

xfeedback VIN SUM OUT VSS feedback
xinput VDD VSS REF SUM VA TAILIN BIASIN OUT HOLD HOLDB input_stage
xoutput VDD VSS VSSO VA OUT OUT SENSEDEVICE TAILN TAILP TN4 TN3 TN2 TN1 TN0 TP4 TP3 TP2 TP1 TP0 READYA output_stage
xbias VDD VSS IREF READYA TAILIN TAILN TAILP BIASIN BIASCMP SENSE SLEEP AWAKE HOLD HOLDB bias
xcomparator VDD VSS SENSE REF CMPA BIASCMP READYA SENSEON SENSEDEVICE comparator
xshift VDD VSS VDDD D4 D3 D2 D1 D0 TN4 TN3 TN2 TN1 TN0 TP4 TP3 TP2 TP1 TP0 CMPA CMP READYA READY DONE SENSEON PD SLEEP AWAKE level_shift

* wire load estimates
cwire_sum SUM VSS 0.2p
cwire_va VA VSS 0.3p
cwire_sense SENSE VSS 0.1p
cwire_sensedevice SENSEDEVICE VSS 0.2p
cwire_senseon SENSEON VSS 20f
cwire_out OUT VSS 1p
cwire_ready READYA VSS 50f
cwire_sleep SLEEP VSS 20f
cwire_awake AWAKE VSS 20f
cwire_hold HOLD VSS 20f
cwire_holdb HOLDB VSS 20f

.ends minab_analog
