# Timestep failures after the comparator's second-stage cut

The first cut of the second stage put XMRUN in its source, between XMSECOND and VSS. The whole run of `signoff run signoff/minab.toml` on that circuit then stopped on "Timestep too small" in four decks: the cal bench at ff_cold at 5.71 µs, during the search, with some of its mismatch samples, the top bench at ss_cold at 1.048 ms and the swing bench at ss_cold at 3.05 ms. ngspice gave no trouble node for any of them. Both signal decks stopped just before a falling zero crossing of OUT, where M32 passes its idle current, SENSE falls through the comparator's trip point and the comparator flips.

Each failing deck was rerun by hand from the folder that `signoff sim` wrote, one corner a run, with the output stage extracted, on copies of the netlist.

| Variant | cal ff_cold | top ss_cold | swing ss_cold |
|---|---|---|---|
| XMRUN in the source | stops at 5.71 µs | stops at 1.048 ms | stops at 3.05 ms |
| XMRUN in the source, 10 fF on RUN | stops | passes | not run |
| XMRUN in the drain | passes in 92 s | passes in 121 s | stops at 1.0476 ms |
| XMRUN in the drain, 10 fF on RUN | passes in 45 s | passes in 65 s | passes in 208 s |
| no XMRUN, as before the cut | passes in 47 s | passes in 63 s | passes in 195 s |

The failures move with small changes of the deck (a different stop time moved them), and the runs timed here shared the machine with others, so no single pass proves a cure. The comparator now has XMRUN in the drain of XMSECOND, where RUN rests at VSS under a conducting XMSECOND rather than floating up through it, and a 10 fF wire load on RUN like those on FIRST and SECOND. The passing cal run froze code 14 at 30.0 µs with 410.7 µA at ff_cold, as the circuit did before the cut. The comparator's block bench at tt reads a rise delay of 0.383 µs, a fall delay of 0.645 µs, 18.0 µA running and 10.0 µA while held with READY low (`signoff sim`, schematic). The whole run that follows the change is the check that counts, and the README's results come from it.
