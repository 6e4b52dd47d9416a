.subckt output_stage VDD VSS VSSO IN FB OUT SENSE TAILN TAILP TN4 TN3 TN2 TN1 TN0 TP4 TP3 TP2 TP1 TP0 READY

* ea_n input pair, wells on the common source so the range reaches VSS
* 20 uA a side at W/L 300 is near weak inversion, 432 um2 a side keeps its offset term at 0.7% of I_Q
xn1 nload1 FB TAILN TAILN sg13_hv_pmos w=360u l=1.2u ng=12
xn2 nload2 IN TAILN TAILN sg13_hv_pmos w=360u l=1.2u ng=12

* ea_n diode loads, 1/3 um fingers at 1 uA each, shared with every copy below
* L 3 gives each load 66 um2, and a finger count sets every ratio
xn3 nload1 nload1 VSS VSS sg13_hv_nmos w=22u l=3u ng=22
xn4 nload2 nload2 VSS VSS sg13_hv_nmos w=22u l=3u ng=22

* stack feed, twice xn6's 16 uA from M4 less xn9's 14 uA from M3, 18 uA at rest
* the difference triples the stack current at full drive, which lifts the gate ceiling,
* and it doubles each copy's error, so the copies and the 1 to 2 mirror carry area
* both copies are cascoded from nbias, and both sides of the 1:2 mirror from nmirrorcas, so no device
* of the stack feed sees the supply move, since the stack multiplies a feed error about fourfold into I_Q
* take no cascode gate from nstack, which would hold the stage off at power-up
xn6c nmirror nbias ncascode6 VSS sg13_hv_nmos w=4u l=1u
xn6 ncascode6 nload2 VSS VSS sg13_hv_nmos w=16u l=3u ng=16
xn7c nmirror nmirrorcas nm7 VDD sg13_hv_pmos w=16u l=1u ng=4
xn7 nm7 nmirror VDD VDD sg13_hv_pmos w=16u l=4u ng=4
xn8c nstack nmirrorcas nm8 VDD sg13_hv_pmos w=32u l=1u ng=8
xn8 nm8 nmirror VDD VDD sg13_hv_pmos w=32u l=4u ng=8
xn9c nstack nbias ncascode9 VSS sg13_hv_nmos w=4u l=1u
xn9 ncascode9 nload1 VSS VSS sg13_hv_nmos w=14u l=3u ng=14

* stack, M10 is two fingers of M12 and M11 two fingers of M32
* the 18 uA against 20 uA of M12 density puts code 16 two codes below 400 uA at the corners' centre
* L 3 raises the overdrive of M10 and M12, which sets the amplifier's gain near 8
xn10 nstack nstack nmid VSS sg13_hv_nmos w=5u l=3u ng=2
xn11 nmid nmid VSS VSS sg13_hv_nmos w=25u l=1.6u ng=2

* follower, 40 uA at code 16
* M12's drain sits about 1.2 V below READY, not at M10's drain voltage, so it moves with the supply
* and adds about 1.2% to I_Q from 3.0 to 3.6 V
* the cascode's gate is READY, so the follower has no supply while the bias is missing or partial
* wide and short to keep the gate ceiling at ss_cold and 3.0 V
xn12c VDD READY ncascode VSS sg13_hv_nmos w=10u l=0.5u ng=2
xn12 ncascode nstack ngate VSS sg13_hv_nmos w=10u l=3u ng=4

* K array in load fingers, 23 fixed and 1, 2, 4, 8, 16 switched, K = (23 + code)/38.75
* switches sit in the drains so they do not degenerate the mirror
* switch widths follow the segments at 4 fingers a um (bit 0 at the 0.5 um floor, the fixed segment at 4),
* and the trim takes up what is left of their drops
xn13f nfixed nload1 VSS VSS sg13_hv_nmos w=23u l=3u ng=23
xsf ngate VDD nfixed VSS sg13_hv_nmos w=4u l=0.45u
xn13b0 nbit0 nload1 VSS VSS sg13_hv_nmos w=1u l=3u
xsb0 ngate TN0 nbit0 VSS sg13_hv_nmos w=0.5u l=0.45u
xn13b1 nbit1 nload1 VSS VSS sg13_hv_nmos w=2u l=3u ng=2
xsb1 ngate TN1 nbit1 VSS sg13_hv_nmos w=0.5u l=0.45u
xn13b2 nbit2 nload1 VSS VSS sg13_hv_nmos w=4u l=3u ng=4
xsb2 ngate TN2 nbit2 VSS sg13_hv_nmos w=1u l=0.45u
xn13b3 nbit3 nload1 VSS VSS sg13_hv_nmos w=8u l=3u ng=8
xsb3 ngate TN3 nbit3 VSS sg13_hv_nmos w=2u l=0.45u
xn13b4 nbit4 nload1 VSS VSS sg13_hv_nmos w=16u l=3u ng=16
xsb4 ngate TN4 nbit4 VSS sg13_hv_nmos w=4u l=0.45u

* n output device and its 1:20 sense copy, 12.5 um fingers
* W/L 312 sinks 3.53 mA at 0.5 V from the ss_hot gate ceiling with margin
* L 1.6 keeps 800 um2 of gate so that M32S has 40 um2
x32 OUT ngate VSSO VSS sg13_hv_nmos w=500u l=1.6u ng=40
x32s SENSE ngate VSS VSS sg13_hv_nmos w=25u l=1.6u ng=2

* ea_p input pair, W/L 200 near weak inversion at 20 uA, 288 um2 a side
xp1 pload1 FB TAILP VSS sg13_hv_nmos w=240u l=1.2u ng=16
xp2 pload2 IN TAILP VSS sg13_hv_nmos w=240u l=1.2u ng=16

* ea_p diode loads, 1/2 um fingers at 1 uA each
xp3 pload1 pload1 VDD VDD sg13_hv_pmos w=22u l=2u ng=22
xp4 pload2 pload2 VDD VDD sg13_hv_pmos w=22u l=2u ng=22

* stack feed, twice xp6's 6 uA less xp9's 2 uA, 10 uA at rest
* a weaker boost than on the n side, because the p loop lost its margin at ss_cold with more
* both copies are cascoded from pbias, the dual of nbias, and the 1:2 mirror from nbiasmid, which holds
* pm7 and pm8 near 0.3 V, so pstack can still fall to about 0.45 V at full drive
xp6c pmirror pbias pcascode6 VDD sg13_hv_pmos w=4u l=1u
xp6 pcascode6 pload2 VDD VDD sg13_hv_pmos w=6u l=2u ng=6
xp7c pmirror nbiasmid pm7 VSS sg13_hv_nmos w=8u l=1u ng=2
xp7 pm7 pmirror VSS VSS sg13_hv_nmos w=16u l=6u ng=4
xp8c pstack nbiasmid pm8 VSS sg13_hv_nmos w=16u l=1u ng=4
xp8 pm8 pmirror VSS VSS sg13_hv_nmos w=32u l=6u ng=8
xp9c pstack pbias pcascode9 VDD sg13_hv_pmos w=4u l=1u
xp9 pcascode9 pload1 VDD VDD sg13_hv_pmos w=2u l=2u ng=2

* stack, xp10 is two fingers of xp12 and M11P two 4.5 um fingers of M31
xp10 pstack pstack pmid pmid sg13_hv_pmos w=10u l=3u ng=2
xp11 pmid pmid VDD VDD sg13_hv_pmos w=9u l=0.6u ng=2

* follower with its well on its source, 20 uA for M31's smaller gate
* the cascode's gate is READYB, which cuts the follower while READY is low
xp12c VSS READYB pcascode VDD sg13_hv_pmos w=10u l=0.5u ng=2
xp12 pcascode pstack pgate pgate sg13_hv_pmos w=20u l=3u ng=4

* fixed mirror at K = 1, 20 fingers for the follower's 20 uA, the trim acts on ea_n alone
xp13 pgate pload1 VDD VDD sg13_hv_pmos w=20u l=2u ng=20

* p output device, W/L 600 sources 3.53 mA at 2.5 V from the ss_hot gate floor
x31 OUT pgate VDD VDD sg13_hv_pmos w=360u l=0.6u ng=80

* minimum current, one load finger from each of the other amplifier's loads
* the total is constant, so a pair that loses its range leaves its device at 10 to 20% of idle
xbn1 nload1 pload1 VDD VDD sg13_hv_pmos w=1u l=2u
xbn2 nload1 pload2 VDD VDD sg13_hv_pmos w=1u l=2u
xbn3 nload2 pload1 VDD VDD sg13_hv_pmos w=1u l=2u
xbn4 nload2 pload2 VDD VDD sg13_hv_pmos w=1u l=2u
xbp1 pload1 nload1 VSS VSS sg13_hv_nmos w=1u l=3u
xbp2 pload1 nload2 VSS VSS sg13_hv_nmos w=1u l=3u
xbp3 pload2 nload1 VSS VSS sg13_hv_nmos w=1u l=3u
xbp4 pload2 nload2 VSS VSS sg13_hv_nmos w=1u l=3u

* compensation, Miller from OUT to each gate with a triode nulling resistor
* the follower drives M32's 2.6 pF of gate, so ea_n takes 19 pF and ea_p 9.6 pF,
* which keeps the stage loops near 8 to 14 MHz with 50.8 deg at worst, at ff_cold with the core extracted
* the triode resistors are about 2.1 and 4.3 kohm at typical, far above 1/gm of M32 (230 ohm),
* so the zeros lie in the left half plane and add phase by the stage crossover
* each plate stays below the kit's largest MIM device, so ea_n's 19 pF is three plates
xccn1 ncomp OUT cap_cmim w=65.2u l=65.2u
xccn2 ncomp OUT cap_cmim w=65.2u l=65.2u
xccn3 ncomp OUT cap_cmim w=65.2u l=65.2u
xrzn ngate VDD ncomp VSS sg13_hv_nmos w=1u l=0.5u
xccp1 pcomp OUT cap_cmim w=56.6u l=56.6u
xccp2 pcomp OUT cap_cmim w=56.6u l=56.6u
xrzp pgate VSS pcomp VDD sg13_hv_pmos w=2u l=0.5u

* ready clamp, both output devices off while the bias is missing
* without it the floating gates draw several mA from VDD until IREF arrives
* keep the clamps long and weak, a few times the follower currents, because strong ones switch so hard
* that the operating point of the small-signal benches no longer converges at the fast and slow cold corners
* a minimum inverter gives READYB, since it drives only two gates
xreadyp READYB READY VDD VDD sg13_hv_pmos w=1u l=0.45u
xreadyn READYB READY VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xclampn ngate READYB VSS VSS sg13_hv_nmos w=0.5u l=2u
xclampp pgate READY VDD VDD sg13_hv_pmos w=1u l=2u

* stack-feed cascode bias, referred to VSS for the n side and to VDD for the p side
* the followers' cascode nodes follow the other rail, and as cascode gates they swung xn6's and xp6's
* drains with the supply, which moved I_Q by 10 to 13% from 3.0 to 3.6 V
* each side is fed one finger from each of the other amplifier's loads, 2 uA whatever the drive,
* so it exists once the tails do and never depends on the stack it cascodes
* the upper diode of each pair runs at xn6c's or xp6c's density, so the copies' drains sit at the lower one

* n side, the lower diode at four times a load finger's density sits about 0.25 V above the loads,
* which leaves the p-side mirror 0.3 V of drain under its cascodes and the n copies saturated
xnbf1 nbias pload1 VDD VDD sg13_hv_pmos w=1u l=2u
xnbf2 nbias pload2 VDD VDD sg13_hv_pmos w=1u l=2u
xnbt nbias nbias nbiasmid VSS sg13_hv_nmos w=0.5u l=1u
xnbb nbiasmid nbiasmid VSS VSS sg13_hv_nmos w=1u l=6u

* p side, the lower diode is two p load fingers, since two diodes leave the feed only 0.44 V at ss_cold and 3.0 V
xpbf1 pbias nload1 VSS VSS sg13_hv_nmos w=1u l=3u
xpbf2 pbias nload2 VSS VSS sg13_hv_nmos w=1u l=3u
xpbt pbias pbias pbiasmid VDD sg13_hv_pmos w=1.3u l=1u
xpbb pbiasmid pbiasmid VDD VDD sg13_hv_pmos w=2u l=2u ng=2

* n-side mirror cascode gate, one diode at four times a p load finger's density on 2 uA from the n loads,
* for 0.3 V across xn7 and xn8, which keeps nstack within 0.5 V of VDD at full drive
xnmf1 nmirrorcas nload1 VSS VSS sg13_hv_nmos w=1u l=3u
xnmf2 nmirrorcas nload2 VSS VSS sg13_hv_nmos w=1u l=3u
xnmd nmirrorcas nmirrorcas VDD VDD sg13_hv_pmos w=1u l=4u

* unused p-side trim bits, each loads its shifter with one switch gate
xdtp0 VDD TP0 VDD VDD sg13_hv_pmos w=1u l=0.45u
xdtp1 VDD TP1 VDD VDD sg13_hv_pmos w=1u l=0.45u
xdtp2 VDD TP2 VDD VDD sg13_hv_pmos w=1u l=0.45u
xdtp3 VDD TP3 VDD VDD sg13_hv_pmos w=1u l=0.45u
xdtp4 VDD TP4 VDD VDD sg13_hv_pmos w=1u l=0.45u

.ends output_stage
