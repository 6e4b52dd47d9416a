.subckt input_stage VDD VSS INP INN OUT TAIL BIAS LINE HOLD HOLDB
XM8 BIAS BIAS VDD VDD sg13_hv_pmos w=16u l=2u ng=2
XCSTART BIAS VDD cap_cmim w=45u l=45u
XRZ FIRST COMP VSS rppd w=1u l=4u b=0
XCD1 COMP OUT cap_cmim w=59u l=59u
XCWIRE OUT VSS cap_cmim w=5u l=5u
XCD2 COMP OUT cap_cmim w=58u l=58u
.ends input_stage
