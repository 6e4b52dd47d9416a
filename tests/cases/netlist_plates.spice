.subckt feedback VIN SUM OUT VSS
xrin VIN SUM VSS rppd w=2u l=38.4u
.ends feedback
.subckt input_stage VDD VSS INP INN OUT TAIL BIAS
XM1 FIRST INP TAIL TAIL sg13_hv_pmos w=200u l=2u ng=10
XRZ FIRST COMP VSS rppd w=1u l=4u b=0
XCD1 COMP OUT cap_cmim w=59u l=59u
XCD2 COMP OUT cap_cmim
+ w=59u l=59u
.ends input_stage
.subckt output_stage VDD VSS
xccn1 a b cap_cmim w=65.2u l=65.2u
.ends output_stage
