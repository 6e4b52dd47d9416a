# READY high with VDD missing

READY reached the logic through the same down shifter as CMP, a first inverter on VDD and a second on VDDD. With VDDD up and VDD at 0 V the first inverter has no supply, its output sits at 0 V, and the second inverter's PMOS pulls READY to VDDD. A deck of the bias block and the level shifters alone (VDDD at 1.2 V, IREF drawn by the kit NMOS mirror of the benches, VDD ramped from 0 to 3.0 V over 3 ms and back over 3 ms, ngspice outside `signoff sim`) read READY high from VDD at 0 V up to 0.58 to 0.62 V at all five corners, on the way up and on the way down. The logic would take it as a valid READY.

READY now has a shifter of its own, level_shift_ready. A second complement of the input comes from VDDD, and the output stage is a NOR of the two complements on VDDD, so READY is high only when the input is high at the VDDD complement's threshold as well, and the input reaches it only once READY's detector has seen the supply. The VDD complement still falls last on a rising input and rises first on a falling one, so it alone sets both edges. The first inverter and the pull-down on the VDD complement are those of level_shift_down, and the series PMOS on the VDDD complement is three times the width of the one on the VDD complement, so the stack slows the rise by 0.1 to 0.2 ns. No path from VDDD to VSS conducts in either static state, and the trim-code up shifters and the CMP down shifter are unchanged.

In the same deck READY now stays below 1 µV with VDD below 2.4 V at tt, ss_cold, ss_hot and ff_cold and below 3.1 µV at ff_hot, at VDD 0 V included, and rises at the detector's threshold, 2.48 V at ff_hot to 2.83 V at ss_cold, as before. The level_shift block bench (`signoff sim`, schematic) gives the down shifters' worst rise delay as 0.73 ns at tt and 1.10 ns at ss_cold against 0.63 and 0.90 ns before, and their worst fall delay as 0.47 and 0.54 ns against 0.46 and 0.53 ns. The up shifters' delays are the same to 1 ps, and the static current is the same within 0.1 nA at every corner (8.2 nA at ff_hot against 8.1). The bench now also reads READY with VDD at 0 V and at 0.5 V and prints the higher as ready_unpowered_v, 0.06 µV at tt and 2.8 µV at ff_hot, against 1.2 V with the old shifter in the same bench at tt.
