# MINAB

MINAB is a class-AB line driver IP on IHP SG13G2. It drives 2 Vpp into a 300 Ω ∥ 150 pF cable from one 3.0 to 3.6 V supply over -40 to 125 °C, at a quiescent current that a start-up search trims to 400 µA. It runs as an inverting unity-gain stage with two on-chip 5 kΩ rppd resistors about a mid-supply reference, so its input pair never follows the swing. Every analog device is an sg13_hv MOS, a kit rppd resistor or a kit cap_cmim capacitor, and the trim logic is synthesisable SystemVerilog.

The output stage follows section II of "Class-AB Large-Swing CMOS Buffer Amplifier with Controlled Bias Current" (Kih, Chang, Jeong and Kim). Two low-gain error amplifiers each drive one common-source output device and pin its idle current to I_OUT = ½·(W/L)32/(W/L)3·I0. A 5-bit array scales the n-side amplifier's mirror device M13 over K = 0.6 to 1.4. At enable, a successive-approximation search on a 1 MHz clock compares a 1:20 sense copy of the n-side output device with a cascoded copy of the 20 µA reference and freezes the code nearest 400 µA.

```
            Rf 5k (rppd)
        +---/\/\/---------------------------+
VIN -/\/\/-+-> [input_stage] -VA-> [output_stage] --+-- OUT -> 300 Ω ∥ 150 pF
    Rin 5k |   2-stage Miller   |  EA_N -> M32 (VSSO)|
REF -------+-> (+)              |  EA_P -> M31       |
                                |  M32S 1:20 -> SENSE+-----+
IREF -> [bias] -> tails, 19.8 µA comparison copy -> SENSE  |
                  [comparator] SENSE against REF -> [level_shift] -> CMP
CLK, EN -> [minab_trim, VDDD] -> CODE[4:0] -> [level_shift] -> K array of EA_N
                                 DONE
```

## Blocks

| Block | File | Contents | Current from VDD at the start code (µA) |
|---|---|---|---|
| input_stage | ip/input_stage.spice | PMOS pair 200/2 a side on a 40 µA tail, NMOS mirror, NMOS common source of 150 µA, 21 pF C_D with an rppd nulling resistor | 167.0 |
| output_stage | ip/output_stage.spice, layout/output_stage.py | EA_N with the K array, EA_P, M31, M32, M32S, Miller capacitors with MOS nulling resistors, READY clamp | 559.7, of which 384.2 in M31 and M32 |
| bias | ip/bias.spice | cascoded IREF diode and comparison copy, tail copies, NMOS diode and sinks, READY detector | 139.8 |
| comparator | ip/comparator.spice | continuous time, two stages and an inverter, second stage held while READY is low | 16.7 |
| level_shift | ip/level_shift.spice | five up shifters with true and complement outputs, two down shifters | below 0.001 |
| feedback | ip/feedback.spice | Rin and Rf, 5 kΩ rppd each | none |
| minab_trim | rtl/minab_trim.sv | synchronisers, 8-cycle wait, four cycles a bit, start code 16 | on VDDD |

The block currents are from the supply bench (`make sim BENCH=supply`), an operating point at tt, 3.3 V and 27 °C with the output stage extracted from its layout, the trim held at the start code and each block on its own branch of VDD, 883.3 µA in all. The bias block's figure includes the tail and bias currents that it sources into the other blocks.

ip/minab_analog.spice wires the analog blocks, and ip/minab.spice adds the trim logic through ngspice's d_cosim with Icarus and drives its outputs with sg13g2_stdcell buffers. Neither is listed as a cell, and the benches of the whole circuit include both.

## Ports

| Port | Direction | Domain | Description |
|---|---|---|---|
| VDD | supply | 3.0 to 3.6 V | analog supply, source of the output PMOS |
| VSS | supply | 0 V | analog ground and substrate |
| VSSO | supply | 0 V | source of the n-side output device alone, so its current can be read and the load current stays out of VSS |
| VDDD | supply | 1.08 to 1.32 V | logic supply |
| VIN | input | analog | signal input, into the 5 kΩ input resistor |
| REF | input | analog | mid-supply reference |
| OUT | output | analog | line output |
| IREF | input | analog | 20 µA drawn out of the pin, held near VDD − 1 V by a PMOS diode |
| CLK | input | VDDD | 1 MHz, may stop once DONE is high, since the code is held without it |
| EN | input | VDDD | asynchronous, raised only once VDD has reached 3.0 V; low resets the trim to code 16 |
| DONE | output | VDDD | high once the trim code is frozen |
| CODE[4:0] | output | VDDD | trim code, for test |

While READY is low, the output stage holds both output devices off and the comparator holds its second stage, so with IREF missing VDD draws at most 0.1 mA and DONE stays low. Rising EN starts the search once READY (IREF present and VDD above about 2.7 V) has passed its synchroniser. If READY falls before DONE the search restarts from code 16. DONE rises 30 to 31 µs after EN when READY is already high.

## Layout

The core drawn is the whole output_stage cell, placed by layout/output_stage.py from the kit's nmosHV, pmosHV, cmim, ptap1 and ntap1 cells. `make layout` writes build/gds/output_stage.gds, which is never committed. Each row of devices has a substrate or well tie strip along its foot and a channel of Metal4 tracks above it, one track a net. Gates leave their poly straps on Metal2, drains on Metal2 and sources on Metal3, and every net runs on a Metal5 trunk at the left edge, where the ports are labelled. The Miller capacitors sit below the rows as five MIM plates, whose top plates are reached through TopMetal2.

| Group | Drawing |
|---|---|
| EA_N pair, EA_P pair | ABBA in two-finger runs, one dummy finger at each end |
| n loads with every copy (K array, stack feed, minimum-current copies) | one row, mirrored about its centre, array bits spread from the ends inwards |
| p loads with every copy | one row, mirrored about its centre |
| stack feed and stack, both sides | each mirror split about its diode (4, 4, 4 and 2, 2, 2 fingers) |
| M32 with M32S and M11 | one row, M32S either side of M11 at the centre, dummies at the ends |
| M31 with M11P | one row, M11P at the centre, dummies at the ends |

Every ratio is a count of fingers of one width. `signoff run signoff/output_stage.toml` finds no DRC error in the kit's deck and an LVS match, on 2.23·10⁵ µm² of bounding box. The greatest distance from N+ active outside a well to a substrate tie is 16.85 µm, against 20 µm for LU.b, and no wide-metal spacing falls below the kit's rule (meas/rules.py). doc/layout.png shows the drawing (`make picture`).

## Results

Every figure below is from the schematic, simulated by `signoff run signoff/minab.toml` at the five corners of the specification (tt at 3.3 V and 27 °C, ss_cold and ss_hot at 3.0 V, ff_cold and ff_hot at 3.6 V), with VDD at 3.0 V where the row says so. No layout has been drawn, so nothing here is extracted.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| Closed-loop gain error, 2 Vpp at 1 kHz after calibration (%) | ≤ 1 | 0.0014 | 0.0011 | 0.0019 | 0.0010 | 0.0015 |
| Phase margin of the application loop (°) | ≥ 50 | 80.6 | 83.0 | 81.0 | 80.7 | 79.4 |
| Open-loop DC gain (dB) | ≥ 70 | 105.7 | 106.3 | 103.4 | 107.1 | 104.3 |
| Quiescent current after calibration, worse device (µA) | 368 to 432 | 398.7 | 400.2 | 403.1 | 396.5 | 398.3 |
| Calibration time from EN (µs) | ≤ 40 | 31.0 | 31.0 | 31.0 | 30.0 | 30.0 |
| THD at 1.6 Vpp, 5 kHz, VDD 3.0 V (dBc) | ≤ -60 | -87.9 | -87.0 | -83.3 | -90.5 | -85.4 |
| Swing at -40 dBc, 1 kHz, VDD 3.0 V (Vpp) | ≥ 2.0 | 2.40 | 2.40 | 2.20 | 2.40 | 2.20 |
| Output noise at 10 kHz (nV/√Hz) | ≤ 60 | 36.5 | 31.0 | 47.0 | 29.3 | 44.6 |
| Supply current after calibration (mA) | ≤ 1.6 | 0.866 | | | | |
| Phase margin of the output-stage loops, worst of idle and ±3.5 mA (°) | ≥ 45 | 61.0 | 56.6 | 67.3 | 52.6 | 62.4 |
| Quiescent current at the start code, before the search (µA) | printed | 416.7 | 366.7 | 365.2 | 486.7 | 454.2 |
| PSRR from VDD at 1 kHz (dB) | ≥ 70, stretch | 105.3 | 107.0 | 104.0 | 104.1 | 99.8 |

With fixed-seed mismatch at typical (10 samples), the calibrated quiescent current lies between 391.0 and 417.3 µA, the pre-trim current spreads by 7.2% (sigma over mean), and the input offset has a sigma of 0.25 mV against the stretch limit of 2 mV. The project's own row for a 1 ms supply ramp with EN raised once VDD has settled trims to 400.2 µA at ss_cold. The swing bench steps the output through 1.6, 2.0, 2.2 and 2.4 Vpp, so its figure is the largest of those steps that holds -40 dBc.

The rows for the model, the logic bench, the reset test, the flow and the two layout rules have no bench yet and stand in signoff/pending with every other part not yet built.

## Use

The project needs `signoff`, the sign-off command of this design flow, with ngspice 45 (with d_cosim), Icarus Verilog 13 and the IHP SG13G2 kit under PDK_ROOT. Only a run whose last line is SIGNOFF PASS is signed off. While signoff/pending holds a row, the verdict is SIGNOFF OPEN at best.

| Command | What it does |
|---|---|
| `make top` | builds the trim logic and runs the whole circuit at typical, printing its figures |
| `make test` | runs the pytest tests of meas/ and then `signoff run signoff/minab.toml` |
| `make sim BENCH=cal CORNER=ss_cold` | one bench at one corner |
| `make crossings` | the block benches at the crossings of the specification's ranges, outside CI |

On a fresh machine `bash .ci/run` installs pytest and numpy and calls `make test`. On the 8-core machine of this project the whole CI run took 4.4 minutes, of which the specification's rows took 198 s and the two planted faults 58 s.

## Files

| Folder | Contents |
|---|---|
| ip/ | one hand-written subcircuit a block, and the two wiring cells |
| rtl/ | the trim logic and its d_cosim wrapper |
| benches/ | ngspice decks, one a bench, and the two fixtures they share |
| meas/ | THD and quiescent-current measurements used by the benches |
| tests/ | pytest tests of meas/, their inputs in tests/cases/, and planted faults in tests/faults/ |
| signoff/ | the configuration, the copy of the specification's limits and the pending list |
| doc/ | the design review table and a note for each design failure met |
