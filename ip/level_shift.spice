.subckt level_shift_up VDD VSS VDDD D TN TP

* complement on the logic supply
XNI DN D VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ drives one pull-down gate
XPI DN D VDDD VDDD sg13_hv_pmos w=2u l=0.45u ng=1 $ twice the nmos, 1.08 V leaves the hv pmos little overdrive

* cross-coupled latch on VDD
* Keep the pull-downs at least ten times the pmos at slow, -40 C, 3.6 V and 1.08 V, or the latch holds its old state.
XNA NA D VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2 $ 1.08 V gate against the full-on pmos
XNB NB DN VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2 $ same as XNA
XPA NA NB VDD VDD sg13_hv_pmos w=0.5u l=4u ng=1 $ long and narrow so the pull-down wins
XPB NB NA VDD VDD sg13_hv_pmos w=0.5u l=4u ng=1 $ same as XPA

* output drivers
XNN TN NA VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ 0.3 pF switch gates of bit 4 in a few ns
XPN TN NA VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 $ twice the nmos for equal edges
XNP TP NB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ as XNN
XPP TP NB VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 $ as XPN

.ends level_shift_up

.subckt level_shift_down VDD VSS VDDD IN OUT

* A first inverter on VDD puts the threshold at mid-supply. The second runs from VDDD, so no logic node sees VDD.
XNI INB IN VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ minimum, drives one gate
XPI INB IN VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 $ twice the nmos for a mid-supply threshold
XNO OUT INB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ one stdcell input and its wire
XPO OUT INB VDDD VDDD sg13_hv_pmos w=2u l=0.45u ng=1 $ hv gate takes VDD, source and well on VDDD

.ends level_shift_down

.subckt level_shift_ready VDD VSS VDDD IN OUT

* A first inverter on VDD sets the edges at mid-supply, as in level_shift_down.
XNI INB IN VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ minimum, drives one gate
XPI INB IN VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 $ twice the nmos for a mid-supply threshold

* complement on the logic supply
* The first inverter has no supply while VDD is low, so a second complement from VDDD holds OUT low until IN rises.
* Its threshold sits near half of VDDD, and IN reaches VDD only once READY's detector has seen the supply.
XNL INLOGIC IN VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ minimum, it only enables the output
XPL INLOGIC IN VDDD VDDD sg13_hv_pmos w=1u l=0.45u ng=1 $ hv gate takes VDD and is off with IN high

* output nor on the logic supply, high only when both complements are low
* INB falls last on a rising IN and rises first on a falling one, so it alone times both edges
XNO OUT INB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ as in level_shift_down
XNE OUT INLOGIC VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ holds OUT low while VDD is missing
XPE PULLUP INLOGIC VDDD VDDD sg13_hv_pmos w=6u l=0.45u ng=1 $ three times XPO, so the stack slows the rise by only 0.1 to 0.2 ns
XPO OUT INB PULLUP VDDD sg13_hv_pmos w=2u l=0.45u ng=1 $ as in level_shift_down, so INB keeps its load

* wire load estimate
* PULLUP floats between two off devices until READY rises, and without a load the power-up transients
* stopped on timestep at ff_cold as it did
CWPULLUP PULLUP VSS 5f
CWINLOGIC INLOGIC VSS 5f

.ends level_shift_ready

.subckt level_shift VDD VSS VDDD D4 D3 D2 D1 D0 TN4 TN3 TN2 TN1 TN0 TP4 TP3 TP2 TP1 TP0 CMPIN CMPOUT READYIN READYOUT DONEIN SENSEON PDIN SLEEP AWAKE

* trim code up to the K array
XUP4 VDD VSS VDDD D4 TN4 TP4 level_shift_up
XUP3 VDD VSS VDDD D3 TN3 TP3 level_shift_up
XUP2 VDD VSS VDDD D2 TN2 TP2 level_shift_up
XUP1 VDD VSS VDDD D1 TN1 TP1 level_shift_up
XUP0 VDD VSS VDDD D0 TN0 TP0 level_shift_up

* sense path enable, the complement of DONE
XUPDONE VDD VSS VDDD DONEIN DONEHIGH SENSEON level_shift_up

* power-down, SLEEP follows PD and AWAKE is its complement
XUPPD VDD VSS VDDD PDIN SLEEP AWAKE level_shift_up

* comparator and ready flag down to the logic
XDOWNCMP VDD VSS VDDD CMPIN CMPOUT level_shift_down
XDOWNREADY VDD VSS VDDD READYIN READYOUT level_shift_ready

.ends level_shift
