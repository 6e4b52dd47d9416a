# Double clock edges through the adc_bridge

In a d_cosim run of the trim logic, a READY drop and restart left the search spending three clock cycles on each bit instead of four. The adc_bridge on the inputs had in_low at 0.4 V and in_high at 0.8 V. Whenever a time step fell inside that band during a clock edge, the bridge passed an unknown level, and Icarus took both 0 to x and x to 1 as rising edges, so the logic counted one extra cycle. The same logic in Icarus alone, with clean edges, spent four cycles a bit.

The fix is in the top cell and every bench deck that drives the logic: each adc_bridge that feeds it has in_low equal to in_high (half of VDDD, 0.6 V at 1.2 V), so no unknown level reaches the logic. With that, a 60 µs d_cosim run of the schematic shows exactly 60 rising edges inside the logic and the search timing matches Icarus.
