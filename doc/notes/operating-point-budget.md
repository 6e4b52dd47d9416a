# Newton budget of the operating points on the extracted core

With the output stage extracted, the small-signal benches spent most of their time in the operating point. The ac bench at tt took 27743 Newton iterations, about 200 s (ngspice on the deck that `signoff run` wrote, output stage extracted), where the same deck with the schematic of the output stage converged in 238. Newton alone failed its 20000 iterations at four of the five corners and dynamic gmin stepping then converged. The extracted and schematic netlists hold the same devices once the fingers are summed, and neither junction areas nor the parasitic capacitors changed the count, so the difference lies in the path that Newton takes through the split fingers.

The configurations now give Newton 300 iterations (itl1) before gmin stepping, and each gmin step gets the same. The ac decks of that run, given the same budget by hand, then converged at all five corners in 219 to 8043 iterations, and the loop bench, which repeats its operating point sixteen times, printed the same margin and stage THD at tt (62.5° and -54.0 dBc) in half the time (`signoff sim`, extracted). A budget of 100 also converged at tt, but a gmin step at ss_cold had needed more than that before the READY clamps were weakened, so 300 is kept.

The small-signal benches now start Newton from nodesets on nearly every node and set their own limit of 4000 iterations, which ss_cold needs at some starts ("Newton operating point of the small-signal benches"). In the runs by hand of that note Newton converged in 35 to 447 iterations, and in 1283 from the slowest start tried.
