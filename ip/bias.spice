.subckt bias VDD VSS IREF READY TAILIN TAILN TAILP BIASIN BIASCMP ICMP SLEEP AWAKE HOLD HOLDB

* every PMOS copy of IREF is built from 1 um fingers at 0.5 uA a finger, so a ratio is a finger count
* XMREF and XMCOMPARE with their cascodes form one common-centroid array with dummies at both ends,
* 40 against 40 fingers interleaved, because their ratio sets the trimmed quiescent current

* reference diode, cascoded
* the diode is closed from the cascode drain on the pin to the gates through XMPINSWITCH, so REFGATE and the pin
* sit one VSG (about 1 V) below VDD
* 160 um2 with gm/ID near 5 gives about 0.39% current sigma against the comparison copy
XMREF REFSOURCE REFGATE VDD VDD sg13_hv_pmos w=40u l=4u ng=40
XMREFCAS IREF CASCODE REFSOURCE VDD sg13_hv_pmos w=40u l=1u ng=40

* sleep switches
* the gate switch opens the diode's gates from the pin, so the pull-up turns every copy off, XMREF among them,
* the bench's sink has no path, and the tie holds the open pin at VSS whatever drives it from outside
* the switch carries only the gates' charge, never IREF, since in the pin's path its body effect at ss_cold cut it
* off in a dip of VDD to 2.0 V and READY stayed high (dip at ss_cold)
XMPINSWITCH REFGATE SLEEP IREF VDD sg13_hv_pmos w=10u l=0.45u ng=1
XMGATEPULLUP REFGATE AWAKE VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 $ minimum, it charges the gates once and then holds leakage
XMPINTIE IREF SLEEP VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ minimum, the pin carries nothing in sleep

* cascode gate
* XMCASLOW runs near threshold (2.5 uA in W/L of 20), so the copies get a VSD of about one VT (0.5 to 0.8 V),
* above their saturation voltage and low enough to leave the reference cascode saturated
* XMCASHIGH runs at the density of the cascodes
XMCASLOW CASLOW CASLOW VDD VDD sg13_hv_pmos w=20u l=1u ng=10
XMCASHIGH CASCODE CASCODE CASLOW VDD sg13_hv_pmos w=5u l=1u ng=5
XMCASSINK CASCODE NGATE VSS VSS sg13_hv_nmos w=5u l=4u ng=1

* comparison current, 40 fingers narrowed to 0.99 um, 1% low
* that is about half of the 2.4 to 2.8% trim step at code 16, so the search leaves the code nearest 400 uA
XMCOMPARE COMPARESOURCE REFGATE VDD VDD sg13_hv_pmos w=39.6u l=4u ng=40
XMCOMPARECAS ICMP CASCODE COMPARESOURCE VDD sg13_hv_pmos w=39.6u l=1u ng=40

* tail copies
* plain copies, because the input tail keeps only about 0.6 V at ss_cold
* 80 fingers give each tail its 40 uA
XMTAILIN TAILIN REFGATE VDD VDD sg13_hv_pmos w=80u l=4u ng=80
XMTAILN TAILN REFGATE VDD VDD sg13_hv_pmos w=80u l=4u ng=80

* nmos diode feed
* keep this copy plain, because the cascode gate hangs on NGATE and a cascoded feed would have a
* second operating point with no current
* 20 fingers feed the nmos diode 10 uA
XMFEED NGATE REFGATE VDD VDD sg13_hv_pmos w=20u l=4u ng=20

* nmos diode and sinks
* 5 um fingers at 2.5 uA each, gm/ID near 8 so the EA_P tail holds 40 uA down to about 0.25 V
* XMBIASIN and XMBIASCMP sink 10 uA each into the input-stage and comparator diodes
* XMCASSINK is one finger at 2.5 uA for the cascode gate
XMNDIODE NGATE NGATE VSS VSS sg13_hv_nmos w=20u l=4u ng=4
XMTAILP TAILP NGATE VSS VSS sg13_hv_nmos w=80u l=4u ng=16
XMBIASIN BIASIN NGATE VSS VSS sg13_hv_nmos w=20u l=4u ng=4
XMBIASCMP BIASCMP NGATE VSS VSS sg13_hv_nmos w=20u l=4u ng=4
XMNGATEOFF NGATE SLEEP VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ minimum, it holds the sinks off in sleep against leakage

* supply divider, 0.4 of VDD from ten 100 kohm units
XRTOP1 VDD DIVIDE1 VSS rppd w=0.5u l=48.1u b=3
XRTOP2 DIVIDE1 DIVIDE2 VSS rppd w=0.5u l=48.1u b=3
XRTOP3 DIVIDE2 DIVIDE3 VSS rppd w=0.5u l=48.1u b=3
XRTOP4 DIVIDE3 DIVIDE4 VSS rppd w=0.5u l=48.1u b=3
XRTOP5 DIVIDE4 DIVIDE5 VSS rppd w=0.5u l=48.1u b=3
XRTOP6 DIVIDE5 SUPPLYTAP VSS rppd w=0.5u l=48.1u b=3
XRBOTTOM1 SUPPLYTAP DIVIDE7 VSS rppd w=0.5u l=48.1u b=3
XRBOTTOM2 DIVIDE7 DIVIDE8 VSS rppd w=0.5u l=48.1u b=3
XRBOTTOM3 DIVIDE8 DIVIDE9 VSS rppd w=0.5u l=48.1u b=3
XRBOTTOM4 DIVIDE9 DIVIDEFOOT VSS rppd w=0.5u l=48.1u b=3
* opens the divider's 3.6 uA in sleep, its 1 kohm or so is 0.1% of the divider
XMDIVIDEFOOT DIVIDEFOOT AWAKE VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1

* supply detector
* W/L 0.2 at 2 uA is near the zero temperature coefficient point, VGS 0.99 to 1.13 V over the corners,
* so READY rises between about 2.5 and 2.85 V
XMSUPPLYLOAD SUPPLYLOW REFGATE VDD VDD sg13_hv_pmos w=4u l=4u ng=4
XMSUPPLYSENSE SUPPLYLOW SUPPLYTAP VSS VSS sg13_hv_nmos w=2u l=10u ng=1
* about 0.15 pF on the detector's output, so the 2 uA load slews it at about 13 V/us and the whole circuit's
* transients follow its trip
* a dip of VDD shorter than the detector's response leaves READY high even below the fall threshold, as 0.3 us to 2.0 V at ff_hot does
XCSUPPLYLOW SUPPLYLOW VSS cap_cmim w=10u l=10u

* supply hysteresis
* without it READY chattered at its threshold in a slow ramp, since the bias moved as the clamps let go
* one IREF finger, 0.5 uA into the tap's 240 kohm while READY is high, lowers the fall threshold by about 0.3 V
XMSUPPLYHYST SUPPLYHYST REFGATE VDD VDD sg13_hv_pmos w=1u l=4u ng=1
XMSUPPLYHYSTSWITCH SUPPLYTAP READYB SUPPLYHYST VDD sg13_hv_pmos w=1u l=0.45u ng=1

* reference detector
* the IREF copy of 2.5 uA overcomes a pull-up of 0.5 to 1.5 uA, so REFLOW falls only while IREF flows
XMREFPULLUP REFLOW VSS VDD VDD sg13_hv_pmos w=0.5u l=50u ng=1
XMREFSENSE REFLOW NGATE VSS VSS sg13_hv_nmos w=5u l=4u ng=1

* reference hysteresis
* a second sense copy switched in while READY is high halves the IREF at which READY falls again
XMREFHYST REFHYST NGATE VSS VSS sg13_hv_nmos w=5u l=4u ng=1
XMREFHYSTSWITCH REFLOW READY REFHYST VSS sg13_hv_nmos w=1u l=0.45u ng=1

* detector, high when both detector nodes are low and SLEEP is low
* near-minimum static gates, since they switch only at power-up and at the sleep's edges
XMNORP0 NORSLEEP SLEEP VDD VDD sg13_hv_pmos w=1u l=1u ng=1
XMNORP1 NORSERIES SUPPLYLOW NORSLEEP VDD sg13_hv_pmos w=1u l=1u ng=1
XMNORP2 READYNOR REFLOW NORSERIES VDD sg13_hv_pmos w=1u l=1u ng=1
XMNORN1 READYNOR SUPPLYLOW VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1
XMNORN2 READYNOR REFLOW VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1
XMNORN3 READYNOR SLEEP VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1
XMINV1P DETECTB READYNOR VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
XMINV1N DETECTB READYNOR VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
* READYNOR gets SUPPLYLOW's 0.15 pF, since with 5 fF a ff_cold mismatch run of the cal deck still stopped
* on timestep as it rose through the nor's gain
XCREADYNOR READYNOR VSS cap_cmim w=10u l=10u

* ready delay
* two IREF fingers (1 uA) charge about 0.6 pF, so READY rises about 1 us after the detector
* take the hysteresis from after the delay, since taken at the detector its loop snapped on 5 fF nodes
* and the whole circuit's power-up transients stopped on timestep there
* near-minimum switches, the reset nmos empties the capacitor within a few ns, so READY's fall stays prompt
XMDELAYSOURCE DELAYSOURCE REFGATE VDD VDD sg13_hv_pmos w=2u l=4u ng=2
XMDELAYCHARGE DELAY DETECTB DELAYSOURCE VDD sg13_hv_pmos w=1u l=0.45u ng=1
XMDELAYRESET DELAY DETECTB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XCDELAY DELAY VSS cap_cmim w=20u l=20u

* ready, from the delay's threshold
* minimum inverter, then READY's driver, whose pull-up runs from four IREF fingers (2 uA),
* so READY rises over about 0.3 us and the followers and clamps let go gradually, while its nmos pulls it down at once
XMINV2P READYB DELAY VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
XMINV2N READYB DELAY VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMREADYSOURCE READYSOURCE REFGATE VDD VDD sg13_hv_pmos w=4u l=4u ng=4
XMINV3P READY READYB READYSOURCE VDD sg13_hv_pmos w=2u l=0.45u ng=1
XMINV3N READY READYB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1

* input stage hold, high while READY is low and for about 0.2 us after READYB falls
* HOLD closes the input stage's line gate and holds its first stage at rest, so the input stage wakes with its
* loop closed while the clamps hold the output devices off, and lets go as READY completes its rise
* 1 uA into 0.15 pF, since a hold of 1 us let OUT drift 40 mV while the output stage woke with its input tied to
* its own output (see the note on the line gate's release)
* charge the capacitor from the copy directly and shunt it while READYB is high, since a switch in the copy's drain
* left a node at VDD that dumped onto it at READYB's edge, where the wake deck stopped on timestep at ss_cold
XMHOLDSOURCE HOLDDELAY REFGATE VDD VDD sg13_hv_pmos w=2u l=4u ng=2
XMHOLDRESET HOLDDELAY READYB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XCHOLDDELAY HOLDDELAY VSS cap_cmim w=10u l=10u

* hold drivers, minimum inverters for the line gate's 0.1 pF
XMHOLDP HOLD HOLDDELAY VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
XMHOLDN HOLD HOLDDELAY VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMHOLDBP HOLDB HOLD VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
XMHOLDBN HOLDB HOLD VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1

* wire load estimate
CWREFLOW REFLOW VSS 5f
CWREADYB READYB VSS 5f
CWDETECTB DETECTB VSS 5f
CWDELAYSOURCE DELAYSOURCE VSS 5f
CWREADYSOURCE READYSOURCE VSS 5f

* the internal nodes get theirs too, since without them the whole circuit's transients stopped on
* timestep as the detector tripped at power-up, mostly at the cold corners
CWSUPPLYTAP SUPPLYTAP VSS 5f
CWSUPPLYHYST SUPPLYHYST VSS 5f
CWREFHYST REFHYST VSS 5f
CWNORSERIES NORSERIES VSS 5f
CWNORSLEEP NORSLEEP VSS 5f

.ends bias
