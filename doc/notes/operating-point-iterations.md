# Operating point of the AC benches at ss_cold

The ac, noise and psrr benches failed ngspice's gmin and source stepping at ss_cold and reached their operating point only through its transient fallback. Its gmin stepping needs more than the default 100 Newton iterations at that corner. The sign-off configuration now sets itl1=2000, and dynamic gmin stepping converges. A scratch op run of the schematic at ss_cold gave the same node voltages both ways (OUT 1.4999 V, M32 gate 0.8258 V, M31 gate 2.0879 V), and `signoff sim` of the three benches at ss_cold printed the same figures as before.
