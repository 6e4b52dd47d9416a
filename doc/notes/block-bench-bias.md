# Block benches with kit-device bias

The input-stage bench first biased its tail from a behavioural source with a tanh compliance. At ff, 125 °C and 3.0 V its operating point settled with the tail node at -423 V, a valid solution of the source's equation, so `make crossings` stopped at its second run.

Every block bench now takes its bias from kit-device mirrors fed by an ideal current into a diode, as the bias block would. The first input bench built that way settled once with the tail at -253 V, because Newton's first step drove the high-impedance tail far below ground and the mirror's diode followed. A `.nodeset` on the tail, the pair's drains and the second-stage gate starts Newton near the working point, and the bench then holds a sane operating point at the five corners and at every crossing in signoff/crossings.toml (schematic, `make crossings`, 18 of 18 rows met).
