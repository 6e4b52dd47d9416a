# Quiescent current when the supply moves after the trim

The search trims the quiescent current at whatever supply the chip has when EN rises, and the code then stays while the supply moves anywhere in 3.0 to 3.6 V. The supply_rise and supply_fall benches run the whole circuit with the trim logic, search at one end of the range, move VDD to the other end over 10 µs with REF, the input source and the load's return following VDD/2, and read the worse output device once settled. In the present circuit a fixed code moves the current by 7.4 to 12.5% over the range, against the 1% that the trim budget allows (MINAB architecture, Budgets), so the rise row misses at every corner and the fall row at every corner but ff_hot.

| Corner | Rise: code, at 3.0 V, at 3.6 V (µA) | Fall: code, at 3.6 V, at 3.0 V (µA) |
|---|---|---|
| tt | 12, 403.5, 443.9 | 16, 401.7, 363.9 |
| ss_cold | 10, 401.4, 451.4 | 14, 408.3, 361.7 |
| ss_hot | 11, 406.4, 444.4 | 15, 400.9, 365.5 |
| ff_cold | 13, 405.7, 448.7 | 17, 407.8, 367.5 |
| ff_hot | 14, 404.0, 435.4 | 17, 404.3, 374.3 |

Every figure is from `signoff sim signoff/minab.toml supply_rise` or `supply_fall` at the corner named, with the output stage extracted and the other blocks from their schematics. The current settles within 2 µs of the end of the move at every corner and does not drift over the next 18 µs, so the figures are the circuit's steady state at the second supply and not a transient of the move. The search takes 29.0 µs from EN in every run.

The current rises with VDD at every corner, which points at a drain voltage inside the output stage that follows the supply. MINAB architecture, section Rows where a chip sees them, names two candidate paths, the followers' cascodes with gate and drain on the rails and the drain of the stack-feed mirror, and asks for the dominant one to be found first and then shielded without taking any bias from the stack nodes. These runs did not separate the two. The fix belongs in the output stage, and the two rows hold it at every corner.

With the stack-feed copies and both stack mirrors cascoded (see the note on the supply after the trim), the clean-clone CI run of commit 79929ac reads the rise row at 410.0 to 421.2 µA and the fall row at 385.9 to 396.3 µA over the five corners, both within 368 to 432 µA, with the output stage extracted.
