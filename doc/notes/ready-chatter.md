# READY chatter at the supply threshold

In a 1 ms VDD ramp with IREF present, READYA does not rise once. At the supply detector's threshold it rises and falls back several times within about 0.1 to 0.4 µs. In the first run of the partial_bias bench (`signoff sim`, schematic, ff_hot) READYA crossed half of VDD upwards five times between 827.88 and 828.14 µs, at VDD 2.484 V. The same deck run by ngspice with reltol 1e-4 instead of 1e-3 chattered the same way, so the chatter is not a tolerance effect. With the output stage extracted (`signoff sim`, the committed bench) READYA spends 21 ns low after its first rise at ss_cold, 46 ns at ff_cold and 70 ns at ff_hot. At tt and ss_hot it rose cleanly in that run, but earlier versions of the bench, with other time steps, read 51 ns at tt and 74 ns at ss_hot.

The detector has no hysteresis. SUPPLYLOW falls at the pace of the ramp, so READYNOR passes the first inverter's threshold slowly, in the linear range of the NOR. When READYA rises, the clamps and the comparator's hold let go, and the bias moves with them. In the schematic run at ff_hot, the IREF node fell by 1.6 mV and SUPPLYLOW rose by 9 mV, which was enough to take READYNOR back below the inverter's threshold. Each relapse pulls the output gates back while both devices carry 100 to 250 µA. The partial_bias row therefore reads its peak inside the chatter, 199 µA at ff_hot (extracted) against 111 µA just before READYA first rises.

The chatter outlives a repair of the output stage alone. If READY cuts the followers' supply, each relapse still comes while the output devices carry their normal current, and their gates discharge far more slowly than a relapse lasts, so the row would still read a current above 10 µA. The detector needs hysteresis well above the 9 mV that SUPPLYLOW moves by, for example a small current from READY into the supply divider's tap, which lowers the threshold once READY is high. That change is in the bias block and is not made here.
