.subckt output_stage VDD VSS VSSO IN FB OUT SENSE TAILN TAILP TN4 TN3 TN2 TN1 TN0 TP4 TP3 TP2 TP1 TP0

* ea_n input pair, wells on the common source so the range reaches VSS
* 20 uA a side at W/L 400 is near weak inversion, gm/ID about 19
xn1 nload1 FB TAILN TAILN sg13_hv_pmos w=240u l=0.6u ng=8
xn2 nload2 IN TAILN TAILN sg13_hv_pmos w=240u l=0.6u ng=8

* ea_n diode loads, 1 um fingers shared with every copy below
xn3 nload1 nload1 VSS VSS sg13_hv_nmos w=22u l=2u ng=22
xn4 nload2 nload2 VSS VSS sg13_hv_nmos w=22u l=2u ng=22

* stack feed, twice xn6's 7.5 uA from M4 less xn9's 5 uA from M3, 10 uA at rest
* the loads run at 1 uA a um (20 uA of tail and 2 uA of minimum current a side)
* the difference triples the stack current at full drive, which lifts the gate ceiling
* xn7 and xn8 are a 1 to 2 mirror, the cascodes 4/1 at 5 to 8 uA with no matching duty
* xn9c on nstack keeps its copy near the diodes' drain voltage
* take xn6c's gate from the follower's cascode, never from nstack, which would hold the stage off at power-up
xn6c nmirror ncascode ncascode6 VSS sg13_hv_nmos w=4u l=1u
xn6 ncascode6 nload2 VSS VSS sg13_hv_nmos w=7.5u l=2u ng=8
xn7 nmirror nmirror VDD VDD sg13_hv_pmos w=3u l=1u
xn8 nstack nmirror VDD VDD sg13_hv_pmos w=6u l=1u ng=2
xn9c nstack nstack ncascode9 VSS sg13_hv_nmos w=4u l=1u
xn9 ncascode9 nload1 VSS VSS sg13_hv_nmos w=5u l=2u ng=5

* stack, M10 is one finger of M12 at a quarter of its current
* M11 is one finger of M32, widened 18% to put code 16 on 400 uA
xn10 nstack nstack nmid VSS sg13_hv_nmos w=1.25u l=1u
xn11 nmid nmid VSS VSS sg13_hv_nmos w=14.75u l=1.6u

* follower, 40 uA puts the gate pole near 18 MHz on 2.6 pF of M32 gate
* the cascode gives M12 about the drain voltage of M10, wide and short so ncascode sits 1.15 V below VDD at typical
xn12c VDD VDD ncascode VSS sg13_hv_nmos w=10u l=0.5u ng=2
xn12 ncascode nstack ngate VSS sg13_hv_nmos w=5u l=1u ng=4

* K array, 0.6 fixed plus five binary segments of 0.8/31 each
* switches sit in the drains so they do not degenerate the mirror
* switch widths follow the segments at 4 fingers a um (bit 0 at the 0.5 um floor, the fixed segment at 5.75),
* and the trim takes up what is left of their drops
xn13f nfixed nload1 VSS VSS sg13_hv_nmos w=24u l=2u ng=23
xsf ngate VDD nfixed VSS sg13_hv_nmos w=4u l=0.45u
xn13b0 nbit0 nload1 VSS VSS sg13_hv_nmos w=1.032u l=2u
xsb0 ngate TN0 nbit0 VSS sg13_hv_nmos w=0.5u l=0.45u
xn13b1 nbit1 nload1 VSS VSS sg13_hv_nmos w=2.065u l=2u ng=2
xsb1 ngate TN1 nbit1 VSS sg13_hv_nmos w=0.5u l=0.45u
xn13b2 nbit2 nload1 VSS VSS sg13_hv_nmos w=4.129u l=2u ng=4
xsb2 ngate TN2 nbit2 VSS sg13_hv_nmos w=1u l=0.45u
xn13b3 nbit3 nload1 VSS VSS sg13_hv_nmos w=8.258u l=2u ng=8
xsb3 ngate TN3 nbit3 VSS sg13_hv_nmos w=2u l=0.45u
xn13b4 nbit4 nload1 VSS VSS sg13_hv_nmos w=16.52u l=2u ng=16
xsb4 ngate TN4 nbit4 VSS sg13_hv_nmos w=4u l=0.45u

* n output device and its 1:20 sense copy, 12.5 um fingers
* W/L 312 sinks 3.53 mA at 0.5 V from the ss_hot gate ceiling with margin
* L 1.6 keeps 800 um2 of gate so that M32S has 40 um2
x32 OUT ngate VSSO VSS sg13_hv_nmos w=500u l=1.6u ng=40
x32s SENSE ngate VSS VSS sg13_hv_nmos w=25u l=1.6u ng=2

* ea_p input pair, W/L 200 near weak inversion at 20 uA
xp1 pload1 FB TAILP VSS sg13_hv_nmos w=120u l=0.6u ng=8
xp2 pload2 IN TAILP VSS sg13_hv_nmos w=120u l=0.6u ng=8

* ea_p diode loads
xp3 pload1 pload1 VDD VDD sg13_hv_pmos w=22u l=2u ng=22
xp4 pload2 pload2 VDD VDD sg13_hv_pmos w=22u l=2u ng=22

* stack feed, the dual of ea_n at 5 uA, twice xp6's 3.75 uA less xp9's 2.5 uA
* the long nmos mirror holds its ratio with pstack well above its diode
* xp6c's gate is the follower's cascode, for the same reason as xn6c
xp6c pmirror pcascode pcascode6 VDD sg13_hv_pmos w=4u l=1u
xp6 pcascode6 pload2 VDD VDD sg13_hv_pmos w=3.75u l=2u ng=4
xp7 pmirror pmirror VSS VSS sg13_hv_nmos w=5.985u l=3u
xp8 pstack pmirror VSS VSS sg13_hv_nmos w=11.97u l=3u ng=2
xp9c pstack pstack pcascode9 VDD sg13_hv_pmos w=4u l=1u
xp9 pcascode9 pload1 VDD VDD sg13_hv_pmos w=2.5u l=2u ng=2

* stack, xp10 is one finger of xp12, M11P is one 4.5 um finger of M31 widened 18% like M11
xp10 pstack pstack pmid pmid sg13_hv_pmos w=2.5u l=1u
xp11 pmid pmid VDD VDD sg13_hv_pmos w=5.31u l=0.6u

* follower with its well on its source, 20 uA for M31's smaller gate
xp12c VSS VSS pcascode VDD sg13_hv_pmos w=10u l=0.5u ng=2
xp12 pcascode pstack pgate pgate sg13_hv_pmos w=10u l=1u ng=4

* fixed mirror at K = 1, 20 fingers for the follower's 20 uA, the trim acts on ea_n alone
xp13 pgate pload1 VDD VDD sg13_hv_pmos w=20u l=2u ng=20

* p output device, W/L 600 sources 3.53 mA at 2.5 V from the ss_hot gate floor
x31 OUT pgate VDD VDD sg13_hv_pmos w=360u l=0.6u ng=80

* minimum current, each amplifier's loads get 1/20 of the other's load total
* the total is constant, so a pair that loses its range leaves its device at 10 to 18% of idle
xbn1 nload1 pload1 VDD VDD sg13_hv_pmos w=1.1u l=2u
xbn2 nload1 pload2 VDD VDD sg13_hv_pmos w=1.1u l=2u
xbn3 nload2 pload1 VDD VDD sg13_hv_pmos w=1.1u l=2u
xbn4 nload2 pload2 VDD VDD sg13_hv_pmos w=1.1u l=2u
xbp1 pload1 nload1 VSS VSS sg13_hv_nmos w=1.1u l=2u
xbp2 pload1 nload2 VSS VSS sg13_hv_nmos w=1.1u l=2u
xbp3 pload2 nload1 VSS VSS sg13_hv_nmos w=1.1u l=2u
xbp4 pload2 nload2 VSS VSS sg13_hv_nmos w=1.1u l=2u

* compensation, Miller from OUT to each gate with a triode nulling resistor
* ea_n needs 9.6 pF, not 5 pF, because the follower drives 2.6 pF of M32 gate
* the triode resistors are about 2.1 and 4.3 kohm at typical, far above 1/gm of M32 (230 ohm),
* so the zeros lie in the left half plane near 8 to 9 MHz and add phase by the stage crossover
xccn ncomp OUT cap_cmim w=80u l=80u
xrzn ngate VDD ncomp VSS sg13_hv_nmos w=1u l=0.5u
xccp pcomp OUT cap_cmim w=57u l=57u
xrzp pgate VSS pcomp VDD sg13_hv_pmos w=2u l=0.5u

* unused p-side trim bits, each loads its shifter with one switch gate
xdtp0 VDD TP0 VDD VDD sg13_hv_pmos w=1u l=0.45u
xdtp1 VDD TP1 VDD VDD sg13_hv_pmos w=1u l=0.45u
xdtp2 VDD TP2 VDD VDD sg13_hv_pmos w=1u l=0.45u
xdtp3 VDD TP3 VDD VDD sg13_hv_pmos w=1u l=0.45u
xdtp4 VDD TP4 VDD VDD sg13_hv_pmos w=1u l=0.45u

* wire load estimate, the gate rails run along the output fingers
cwiren ngate VSS 150f
cwirep pgate VSS 100f

.ends output_stage
