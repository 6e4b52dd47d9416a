# MINAB class-AB line driver

MINAB is a line driver IP on IHP SG13G2 that drives 2 Vpp into a 300 Ω ∥ 150 pF cable from one 3.0 to 3.6 V supply over -40 to 125 °C. It is an inverting unity-gain stage about a mid-supply reference, built from a two-stage Miller input amplifier and a class-AB output stage whose two low-gain error amplifiers pin the quiescent current of each common-source output device. At enable a successive-approximation search on a 1 MHz clock trims that current to 400 µA against a 20 µA reference, then freezes the code.

## Features

- 2 Vpp into 300 Ω ∥ 150 pF at 3.0 V, with THD below -90 dBc at 1.6 Vpp and 5 kHz
- quiescent current of the output devices trimmed to 400 µA ±8% at start-up, within 40 µs of enable
- output devices held off while the reference or the supply is missing
- a 5-bit trim code and a DONE flag on a 1.2 V logic supply, held without a clock
- a power-down pin, under 1 µA asleep at typical, with the trim code kept and a self-timed wake-up of about 2 µs
- sg13_hv MOS, kit rppd resistors and cap_cmim capacitors only, with a drawn and extracted output stage

## Block diagram

```
            Rf 5k
        +---/\/\/---------------------------+
VIN -/\/\/-+-> input stage -VA-> output stage --+-- OUT
    Rin 5k |   gm into C_D    |  EA_N -> M32     |
REF -------+                  |  EA_P -> M31     |
                              |  M32S 1:20 -> SENSE
IREF -> bias -> tails, comparison copy -> comparator -> level shift -> CMP
CLK, EN -> trim logic -> CODE[4:0] -> level shift -> K array of EA_N
                      -> DONE
```

## Quiescent-current law

The output stage follows section II of "Class-AB Large-Swing CMOS Buffer Amplifier with Controlled Bias Current" (Kih, Chang, Jeong and Kim), where M32's gate copies the stack device that matches it and equation 3 gives I_OUT = ½·(W/L)32/(W/L)3·I0. MINAB feeds its stack with the difference 2·I6 − I9 of two load copies, which triples the stack current at full drive and lifts M32's gate ceiling at 3.0 V, and draws M11 as two fingers of M32, so the stage sets

I32 = (W/L)32/(W/L)11 · (2·I6 − I9)

where the follower runs at M10's density, at code 13. With 22 µA in each load that is 20 · (2·16 − 14) µA = 360 µA, where section II's formula would give 852 µA for the same devices. The trim array moves M32's overdrive away from that point by the (1 − √K) term of the reference's equation 4, and the search trims the rest.

## Pins

| Pin | Type | Domain | Function |
|---|---|---|---|
| VDD | supply | 3.0 to 3.6 V | analog supply |
| VSS | supply | 0 V | analog ground and substrate |
| VSSO | supply | 0 V | source of the n-side output device |
| VDDD | supply | 1.08 to 1.32 V | logic supply |
| VIN | analog input | | signal, into the 5 kΩ input resistor |
| REF | analog input | | mid-supply reference |
| OUT | analog output | | line output |
| IREF | analog input | | 20 µA drawn out of the pin |
| CLK | logic input | VDDD | 1 MHz search clock, may stop once DONE is high |
| EN | logic input | VDDD | asynchronous enable, low resets the trim to code 16 |
| DONE | logic output | VDDD | high once the code is frozen, which also rests the current-sense path |
| CODE[4:0] | logic output | VDDD | trim code, for test |
| PD | logic input | VDDD | asynchronous power-down, high to sleep |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDD | 3.0 | 3.3 | 3.6 | V |
| VDDD | 1.08 | 1.2 | 1.32 | V |
| Junction temperature | -40 | 27 | 125 | °C |
| IREF | | 20 | | µA |
| Load | | 300 ∥ 150 | | Ω ∥ pF |
| CLK | | 1 | | MHz |

## Characteristics

Figures marked extracted or schematic, output stage extracted come from the clean-clone CI run of commit de6d0c3 (`signoff run signoff/minab.toml`), except the rows that name `make mismatch`, which come from that record at commit ef30bb2, before power-down added its devices. Both simulate the whole circuit with the output stage from its extracted layout and the other blocks from their schematics. Extracted marks a figure that the drawn output stage sets, and schematic, output stage extracted a figure that the input stage, the bias or the feedback resistors set, so that the drawing of those blocks may still move it. Figures marked model come from `make model-thd` and `make model-trim`, and the model's agreement with the transistors from the model bench in the same CI run. Figures marked stage bench come from `signoff sim` of the stage bench at each corner with the output stage extracted, and the flow figures from flow/run.sh in the same CI run. Min and max are taken over the five corners (tt at 3.3 V and 27 °C, ss_cold and ss_hot at 3.0 V, ff_cold and ff_hot at 3.6 V, cold -40 °C and hot 125 °C), and typ is tt. The load is 300 Ω ∥ 150 pF, the gain -1 and the trim calibrated, unless the row says otherwise.

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Closed-loop gain error | 2 Vpp at 1 kHz | 0.0010 | 0.0012 | 0.0018 | % | schematic, output stage extracted |
| Loop unity-gain frequency | | 0.64 | 0.92 | 1.27 | MHz | schematic, output stage extracted |
| Phase margin | | 75.0 | 77.5 | 79.6 | ° | schematic, output stage extracted |
| Open-loop DC gain | | 103.5 | 105.7 | 107.1 | dB | schematic, output stage extracted |
| THD | 1.6 Vpp at 5 kHz, VDD 3.0 V | -96.6 | -95.1 | -94.2 | dBc | extracted |
| Output swing | THD -40 dBc at 1 kHz, VDD 3.0 V | 2.20 | 2.49 | 2.59 | Vpp | extracted |
| Output swing | THD -40 dBc at 5 kHz, VDD 3.0 V | 2.2 | 2.5 | 2.6 | Vpp | model |
| Output noise | 10 kHz | 29.2 | 36.4 | 46.9 | nV/√Hz | schematic, output stage extracted |
| PSRR from VDD | 1 kHz | 99.2 | 104.3 | 106.0 | dB | schematic, output stage extracted |
| PSRR from VSS | 1 kHz, VSS and VSSO moved together | 57.0 | 60.0 | 62.7 | dB | schematic, output stage extracted |
| Input offset, sigma | 10 mismatch samples | | 0.30 | | mV | schematic, output stage extracted |
| Quiescent current of the output devices | after calibration, worse device | 399.5 | 409.0 | 410.7 | µA | extracted |
| Quiescent current with mismatch | 10 samples at each corner | 391.4 | | 424.7 | µA | extracted |
| Quiescent current with mismatch | 100 samples at ss_cold and at ff_cold, `make mismatch` | 385.2 | | 431.0 | µA | extracted |
| Quiescent current after the supply moves | trimmed at one end of 3.0 to 3.6 V, read at the other | 385.9 | | 421.2 | µA | extracted |
| Change of quiescent current with the supply | fixed code 16, 3.0 to 3.6 V | 2.57 | 3.16 | 3.68 | % | stage bench |
| Quiescent current before calibration | code 16 | 367.3 | 379.1 | 391.1 | µA | schematic, output stage extracted |
| Pre-trim spread, sigma over mean | 10 samples at each corner | 4.4 | 5.4 | 6.1 | % | schematic, output stage extracted |
| Pre-trim spread, sigma over mean | 100 samples at ss_cold and at ff_cold, `make mismatch` | 5.46 | | 5.67 | % | schematic, output stage extracted |
| Current law error | code 13 against 20 · (2·I6 − I9) | 8.3 | 11.8 | 14.8 | % | stage bench |
| Trim range | start current at code 16 that the search brings into 368 to 432 µA at every corner | 240 | | 622 | µA | model |
| Calibration time | EN to DONE, EN raised 2 µs after VDD has reached 3.0 V or 3.6 V | 29.0 | 29.0 | 29.0 | µs | extracted |
| Calibration time | EN to DONE, EN raised during a 5 µs supply ramp, against the power-up rules | 31.0 | 32.0 | 33.0 | µs | extracted |
| Supply current | after calibration, VDD and VDDD, sense path at rest | | 0.875 | | mA | extracted |
| VDD current with IREF missing | EN high, over the last of 10 ms | 0.0027 | 0.0033 | 0.0041 | mA | extracted |
| Output-device current while READY is low | 1 ms VDD ramp, then a 100 µs IREF ramp at 3.6 V | 1.6 | 3.2 | 4.6 | µA | extracted |
| READY threshold, rising VDD | IREF present | 2.50 | 2.68 | 2.85 | V | schematic |
| READY threshold, falling VDD | IREF present | 2.20 | 2.35 | 2.49 | V | schematic |
| Output-stage loop margin | worst of idle and ±3.3 mA | 50.8 | 59.8 | 63.3 | ° | extracted |
| Model unity-gain frequency against the transistors | gm measured on its own | 0.25 | 0.25 | 1.53 | % | model |
| Model slew rate against the transistors | 1 V closed-loop input steps, worse edge | 4.39 | 5.41 | 6.15 | % | model |
| Trim logic setup slack | 1 MHz, 5% derate, 5 ns setup uncertainty, worst of slow and fast | 793.6 | | | ns | flow |
| Trim logic hold slack | 1 MHz, 5% derate, 0.2 ns hold uncertainty, repaired to 0.1 ns, worst of slow and fast | 0.108 | | | ns | flow |

At ss_cold a 0.3 µs dip of VDD to 2.0 V during the search restarts it, and the trim then ends on 405.9 µA 29.1 µs after READY returns. At ff_hot the same dip is shorter than the detector's response and leaves READY high, so the search goes on through it and can end on a wrong code with DONE high. The READY thresholds come from the bias bench (`signoff sim` at each corner), on the schematic.

## Curves

The loop gain is from the ac bench at each corner with the output stage extracted (`make plots`). The THD curve shows the model at every corner at VDD 3.0 V (`make model-thd`) beside points of the thd bench on the transistors at tt, VDD 3.0 V and 5 kHz, on the schematic with the output stage extracted (`make thd-points`, recorded in doc/thd-points.csv). The model carries rail clipping and slew but not the output stage's crossover distortion, so its curves give only the clipping knee and lie at a numerical floor below it, and the points alone show the circuit's distortion. A dotted line marks an amplitude whose run stopped on a too small timestep. I_Q against code shows the code sweep of the extracted output stage with the model's fitted law (`make model-trim`). The layout picture is from `make picture` on the present drawing. The three curves were made again on the circuit with the sense path at rest.

![Loop gain and phase](loop.png)

![THD against amplitude](thd.png)

![Quiescent current against code](iq_code.png)

![Output stage layout](layout.png)

## Power-up

Raise EN only once VDD has reached 3.0 V, and hold VDD, REF and VIN steady from EN until DONE, since the search reads the output device's current. A step of VDD inside its range during the search, such as from 3.6 to 3.0 V over 1 µs, can leave a wrong code with DONE high, and EN must then be lowered and raised again once VDD is steady. IREF may arrive before or after EN. The search waits for READY, which rises about 1 µs after the IREF copy is present and VDD is above 2.50 to 2.85 V over the corners, passes a two-register synchroniser and then an 8-cycle wait, and DONE follows 29 µs after EN when READY is already high. READY falls again 0.29 to 0.37 V below the threshold at which it rose, or at about half its IREF, within nanoseconds once its detector trips, but a dip of VDD shorter than the detector's response does not trip it, even below the falling threshold. While READY is low the followers of both output devices lose their supply, so through a slow ramp of VDD or of IREF neither output device carries more than 10 µA, and with IREF missing VDD draws at most 0.1 mA once settled. With IREF missing, a 5 µs ramp of VDD passes more than 10 µA through both output devices at ff_hot. The READY that the logic sees stays low whenever VDD is below the threshold and VDDD is present. If READY falls during the search, even for less than a clock period, the search restarts from code 16. Once DONE is high the clock may stop and the code holds, and the current-sense path rests: the sense device's drain is switched off the comparison node and the comparator is cut, so neither draws current nor follows the signal. A READY dip after DONE leaves the code and DONE alone. EN low resets the code to 16 and DONE low at once, without a clock, and the sense path runs again for the next search.

While READY is low the input stage's line gate ties its output to OUT and its first stage is held on its mirror diode, so the input stage is already settled, with its loop closed through the feedback resistor, when READY lets the clamps go. Both let go about 0.2 µs after READY starts to rise.

## Power-down

PD high puts MINAB to sleep at any time, without a clock. The reference, the NMOS bias and READY's supply divider turn off, the IREF pin is tied to VSS so the reference sink draws nothing, READY falls within nanoseconds and the clamps hold both output devices off. OUT is released to the load and the feedback resistors, and the input stage's line gate holds its output at OUT. The trim code, DONE and the resting sense path are kept, and CLK may stop.

When PD falls the wake-up runs by itself, timed by bias currents into capacitors. The bias returns within about 0.3 µs with the input stage's loop closed through the line gate, READY rises about 1 µs later and releases the clamps, and the line gate opens about 0.2 µs after that. No search runs, so the trimmed quiescent current returns with the output devices.

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| VDD and VDDD current asleep | PD high, clock stopped, settled, trim logic's cells not included | 0.0005 | 0.0025 | 0.46 | µA | schematic, output stage extracted |
| Wake-up time | PD falling to OUT within 10 mV and both output devices within 368 to 432 µA, after a trim and a sleep of 100 µs, VIN at REF | 1.70 | 1.82 | 2.03 | µs | schematic, output stage extracted |
| OUT's largest departure in the wake-up | after a trim and a sleep of 100 µs | 40.5 | 43.7 | 51.1 | mV | schematic, output stage extracted |
| Wake-up time | code 16, VA forced to either rail at the start of the sleep | 1.41 | 1.51 | 2.04 | µs | schematic, output stage extracted |
| OUT's largest departure in the wake-up | code 16, VA forced to either rail at the start of the sleep | 47.7 | 55.2 | 57.1 | mV | schematic, output stage extracted |
| Code and DONE changed by a sleep | 100 µs, clock stopped | | 0 | | bits | schematic, output stage extracted |

A sleep during the search restarts it once PD falls: at ss_cold the trim then ends on 405.9 µA 29.4 µs after READY returns. PD high before EN holds the search until PD falls, and EN low during a sleep resets the code to 16 and DONE low. The figures come from the same CI run as the characteristics above, with the output stage extracted and the other blocks from their schematics, which also set the wake-up.
