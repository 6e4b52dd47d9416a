.subckt input_stage VDD VSS INP INN OUT TAIL BIAS
XM1 FIRST INP TAIL TAIL sg13_hv_pmos w=200u l=2u ng=10
.ends input_stage
