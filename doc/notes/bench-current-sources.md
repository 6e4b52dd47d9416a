# Ideal current sources in the block benches

Ideal current sources on high-impedance pins let ngspice settle on non-physical operating points. The bias bench with an ideal 20 uA sink on IREF failed its operating point at ss_cold and ff_cold, and the input-stage bench with an ideal 40 uA tail source settled once with TAIL near -900 V and OUT at the rail. Both benches now model these currents with a compliance of about 0.1 V (the current falls to zero as the pin reaches the rail), which is also how the transistor copies that they stand for behave.
