# Output stage, first cut

## Gate ceiling too low for the sink current

With the stack fed by a plain copy of M4, the stack current could at most double at full drive, and M32's gate stopped near 1.3 V at ss_hot with VDD at 3.0 V. M32 then sank 2.8 mA at OUT 0.5 V instead of 3.53 mA. The stack is now fed by 1.5 copies of M4 less 0.5 of M3, so its current triples at full drive. M32 went from W/L 200 to 312 at L 1.6 µm, which keeps its 800 µm² of gate. The stage bench (`signoff sim`, schematic) then sank 6.2 mA at ss_hot.

## Quiescent current spread over corners

The first sized stage spread its quiescent current over about 2:1 across the five corners. The cause was that the current of M10 against M12 was off by up to 14%. The copies that feed the stack sat at 2.3 V of drain against 0.75 V on their diodes, and the difference of two copies multiplies their error. Narrow fingers of M10 against wide ones of M12 added to it. Any error in that ratio reaches the output multiplied by about Vov10/Vov32. M10 is now one finger of M12, the stack-feed copies and M12 have cascodes, and the p-side stack mirror is 3 µm long. In `signoff run` (schematic) the cal bench now reads 365.2 to 486.7 µA at code 16 over the five corners, and the search trims each to between 396.5 and 403.1 µA.

## Loop crossover against the gate pole

The output node alone (150 pF against about 6 mS of output gm at idle) has its pole near 6 MHz. The loops cannot be made both faster than 5 MHz and slower than a third of the gate pole. M32's gate area is set at 800 µm² by M32S, so in the loop and stage bench runs of the schematic before the stack-feed cascodes were rebiased its gate pole was 18 to 21 MHz at 40 µA of follower current, while the idle loops crossed at 10 to 17 MHz. The Miller capacitor at M32's gate was therefore raised to 9.6 pF. The loop bench in `signoff run` (schematic) now gives 52.6° or more at every corner, but the rule that the gate pole lie three times above the crossover is not met on the n side. Meeting it would need about three times the follower current.
