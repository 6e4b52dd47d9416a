# Quiescent current moving with the supply after the trim

A code trimmed at one supply read 12.4% high once VDD moved from 3.0 to 3.6 V (ss_cold, code 10, 397.0 to 446.1 µA) and 10.3% high at ff_cold. The followers' cascodes xn12c and xp12c had their gates on the rails, so their source nodes ncascode and pcascode followed the opposite rail, and both were suspects: M12's drain, and the 1:2 stack-feed mirror xn7 and xn8, whose error the difference 2·I6 − I9 multiplies.

## Finding the path

Each candidate was moved onto a supply of its own held at 3.0 V while VDD went to 3.6 V, in ngspice operating points of the schematic output stage with the stage bench's tails, input and load (scratch decks outside the sign-off, ss_cold, code 10).

| Split | I_Q at 3.0 V (µA) | at 3.6 V (µA) | change |
|---|---|---|---|
| none | 397.0 | 446.1 | +12.4% |
| xn12c's gate and drain, so ncascode holds | 397.0 | 420.8 | +6.0% |
| M12's drain alone, with xn6c's gate still following VDD | 397.0 | 443.9 | +11.8% |
| xn6c's gate alone, held as at 3.0 V | 397.0 | 421.6 | +6.2% |
| xn7 and xn8 sources | 397.0 | 443.4 | +11.7% |

Neither named path dominated. The cascode of the stack-feed copy, xn6c, had its gate on ncascode, so xn6's drain rose from 0.70 to 1.14 V with the supply while xn9's stayed at 0.99 V and the load diodes at 0.92 V. At 3.0 V xn6 sat near the edge of saturation, and its error reached the stack doubled. The p side had the dual fault: xp6c's gate on pcascode left xp6 with only 0.32 V across it at 3.0 V.

## Fix

The stack-feed cascodes xn6c and xn9c now take their gate from nbias, a VSS-referred diode pair fed by one finger of each of EA_P's loads, and xp6c and xp9c from pbias, its VDD-referred dual fed from EA_N's loads. Each pair is a load finger below a device at the cascode's own density, so both copies sit at the load diodes' voltage (0.86 and 0.88 V against 0.92 V at ss_cold) at either supply. No bias comes from nstack or pstack, so the stage keeps its single operating point.

With the same decks the change at code 10 fell to 5.7% at ss_cold and 5.2% at ff_cold. The paths that remain are spread: the p-side stack mirror xp7 and xp8 (about 1.9%), M12's own drain (1.2%), the input and the load following half the supply into M32's drain (0.9%), the n-side stack mirror (0.7%) and the tail copies (0.5%). The two stack mirrors came next. xn7 and xn8 are cascoded by xn7c and xn8c from nmirrorcas, a VDD-referred diode fed from EA_N's loads, and xp7 and xp8 by xp7c and xp8c from nbiasmid, the lower diode of nbias, so neither mirror's drains follow the supply. The stage bench prints the change at code 16 from 3.0 to 3.6 V as iq_supply_change_pct, and with both attempts in place it reads 3.16% at tt, 3.68% at ss_cold, 2.82% at ss_hot, 3.41% at ff_cold and 2.57% at ff_hot (`signoff sim`, output stage extracted). That is still above the 1% that the trim budget books for the supply, and it stays in signoff/pending with that figure. The paths left are M12's drain, which sits about 1.2 V below READY, and the input and load that follow half the supply into M32's drain. The rows iq_supply_rise and iq_supply_fall hold the trimmed current at the far supply within 368 to 432 µA at every corner.
