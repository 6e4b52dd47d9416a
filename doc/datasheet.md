# MINAB class-AB line driver

MINAB is a line driver IP on IHP SG13G2 that drives 2 Vpp into a 300 Ω ∥ 150 pF cable from one 3.0 to 3.6 V supply over -40 to 125 °C. It is an inverting unity-gain stage about a mid-supply reference, built from a two-stage Miller input amplifier and a class-AB output stage whose two low-gain error amplifiers pin the quiescent current of each common-source output device. At enable a successive-approximation search on a 1 MHz clock trims that current to 400 µA against a 20 µA reference, then freezes the code.

## Features

- 2 Vpp into 300 Ω ∥ 150 pF at 3.0 V, with THD below -90 dBc at 1.6 Vpp and 5 kHz
- quiescent current of the output devices trimmed to 400 µA ±8% at start-up, within 40 µs of enable
- output devices held off while the reference or the supply is missing
- a 5-bit trim code and a DONE flag on a 1.2 V logic supply, held without a clock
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
| DONE | logic output | VDDD | high once the code is frozen |
| CODE[4:0] | logic output | VDDD | trim code, for test |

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

CHARACTERISTICS

## Curves

![Loop gain and phase](loop.png)

![THD against amplitude](thd.png)

![Quiescent current against code](iq_code.png)

![Output stage layout](layout.png)

## Power-up

Raise EN only once VDD has reached 3.0 V. IREF may arrive before or after EN. The search waits for READY, which rises once the IREF copy is present and VDD is above about 2.7 V, passes a two-register synchroniser and then an 8-cycle wait, and DONE follows 30 to 31 µs after EN when READY is already high. Until READY rises both output devices are held off and VDD draws at most 0.1 mA. If READY falls during the search, even for less than a clock period, the search restarts from code 16. Once DONE is high the clock may stop and the code holds. EN low resets the code to 16 and DONE low at once, without a clock.

A power-down pin with a defined wake-up is not yet part of MINAB.
