# Systematic offset of the input stage

With a 10/10 um NMOS mirror the input stage showed 0.23 to 0.56 mV of systematic offset in a unity-gain follower, the higher values at the hot corners. The mirror diode sat near 1.23 V while the second-stage gate, which sets the drain of the mirror output, rested near 0.87 V, and the drain conductances of the mirror and the pair turned that 0.36 V difference into an input offset. The mirror was widened to 40/10 um, whose VGS at 20 uA tracks that of the 80/2 um second-stage device at 150 uA within 35 mV at every corner. The systematic offset is now 0.04 to 0.05 mV, and the mirror's share of the offset sigma stays at about 0.23 mV because its area grew with its gm.
