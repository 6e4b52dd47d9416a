# Systematic offset of the input stage

In schematic runs of the input-stage bench, with a 10/10 um NMOS mirror, the input stage showed 0.23 to 0.56 mV of systematic offset in a unity-gain follower, the higher values at the hot corners. The mirror diode sat near 1.23 V while the second-stage gate, which sets the drain of the mirror output, rested near 0.87 V, and the drain conductances of the mirror and the pair turned that 0.36 V difference into an input offset. The mirror was widened to 40/10 um, whose VGS at 20 uA tracks that of the 80/2 um second-stage device at 150 uA within 35 mV at every corner. The offset bench without mismatch (`signoff sim`, schematic) now gives 0.03 mV of systematic offset at tt and 0.04 mV at ss_hot and ff_hot, and the mirror's share of the offset sigma stays at about 0.23 mV because its area grew with its gm.
