# Comparator current with IREF missing

With the READY clamp in place, the first runs of the noref bench (schematic, `signoff sim`) still drew 46.8 µA from VDD at tt and 82 µA at ff_hot with IREF absent. The output devices were off, but the comparator's second stage had no bias, so its output floated near mid supply and the inverter behind it conducted from rail to rail.

A PMOS on the second-stage output now pulls it to VDD while READY is low, which holds the inverter in one state with no current through it. The noref bench then drew 5.4 µA at ff_hot and 2.8 µA at ss_cold with DONE low (schematic, `signoff sim`). In the clean-clone CI run, with the output stage extracted and the clamps weakened, it draws 23 µA at worst (ff_cold). The row ready_clamp_supply holds this at every corner.
