# READY chatter at the supply threshold

In a 1 ms VDD ramp with IREF present, READYA does not rise once. At the supply detector's threshold it rises and falls back several times within about 0.1 to 0.4 µs. In the first run of the partial_bias bench (`signoff sim`, schematic, ff_hot) READYA crossed half of VDD upwards five times between 827.88 and 828.14 µs, at VDD 2.484 V. The same deck run by ngspice with reltol 1e-4 instead of 1e-3 chattered the same way, so the chatter is not a tolerance effect. With the output stage extracted (`signoff sim`, the committed bench) READYA spends 21 ns low after its first rise at ss_cold, 46 ns at ff_cold and 70 ns at ff_hot. At tt and ss_hot it rose cleanly in that run, but earlier versions of the bench, with other time steps, read 51 ns at tt and 74 ns at ss_hot.

The detector has no hysteresis. SUPPLYLOW falls at the pace of the ramp, so READYNOR passes the first inverter's threshold slowly, in the linear range of the NOR. When READYA rises, the clamps and the comparator's hold let go, and the bias moves with them. In the schematic run at ff_hot, the IREF node fell by 1.6 mV and SUPPLYLOW rose by 9 mV, which was enough to take READYNOR back below the inverter's threshold. Each relapse pulls the output gates back while both devices carry 100 to 250 µA. The partial_bias row therefore reads its peak inside the chatter, 199 µA at ff_hot (extracted) against 111 µA just before READYA first rises.

The chatter outlives a repair of the output stage alone. Once READY cut the followers' supply, each relapse still came while the output devices carried their normal current, and at ss_hot the row read 901.6 µA inside a 0.41 µs relapse (extracted, `signoff sim`).

The detector now has hysteresis on both of its inputs. While READY is high, one IREF finger (0.5 µA) flows into the divider's tap, whose 240 kΩ lifts it by about 120 mV, so READY falls about 0.3 V below the VDD at which it rose. A second sense copy switched in by READY halves the IREF at which the reference detector lets READY fall. The bias bench at tt (`signoff sim`, schematic) reads READY rising at VDD 2.66 V and falling at 2.36 V. With it, the partial_bias bench finds no fall back after READY's first rise at any corner.
