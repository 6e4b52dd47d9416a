# Digital nets joined to analog nets

In the first whole-circuit run READY read 3.3 V on a net that the down shifter drives at VDDD, and 21 mA flowed into the VDDD source. The d_cosim bridge in the top cell named its digital nets after the analog ports it reads (READY, DONE), and ngspice treats net names without regard to case and kind, so the digital net and the analog net became one. With the digital nets renamed, READY and DONE sit at VDDD levels and VDDD draws only its leakage. The digital nets of the bridges now carry names of their own.
