# MINAB

MINAB is a class-AB line driver IP on IHP SG13G2. It drives 2 Vpp into a 300 Ω ∥ 150 pF cable from one 3.0 to 3.6 V supply over -40 to 125 °C, at a quiescent current that a start-up search trims to 400 µA. It runs as an inverting unity-gain stage with two on-chip 5 kΩ rppd resistors about a mid-supply reference, so its input pair never follows the swing. Every analog device is an sg13_hv MOS, a kit rppd resistor or a kit cap_cmim capacitor, and the trim logic is synthesisable SystemVerilog. A power-down pin puts the IP to sleep with its trim code kept, and it wakes in about 2 µs without a search.

The output stage follows section II of "Class-AB Large-Swing CMOS Buffer Amplifier with Controlled Bias Current" (Kih, Chang, Jeong and Kim). Two low-gain error amplifiers each drive one common-source output device through a follower and pin its idle current. A 5-bit array scales the n-side amplifier's mirror device M13 over K = 0.6 to 1.4. At enable, a successive-approximation search on a 1 MHz clock compares a 1:20 sense copy of the n-side output device with a cascoded copy of the 20 µA reference and freezes the code nearest 400 µA.

### Quiescent-current law

In section II the stack M10 and M11 and the follower M12 with its sink M13 carry one current, M13's copy of the load M3, and M10 and M11 have the sizes of M12 and M13, so M32's gate copies M13 and equations 1 and 2 give I_OUT = ½·(W/L)32/(W/L)3·I0 (equation 3). MINAB feeds the stack with the difference of two load copies, 2·I6 − I9, so that the stack current triples at full drive and lifts M32's gate ceiling at 3.0 V, and it draws M11 as two fingers of M32. M32's gate then copies M11, and equation 1 with M11 in place of M13 gives

I32 = (W/L)32/(W/L)11 · (2·I6 − I9)

where the follower M12 runs at M10's density. That is code 13 of the array, whose 36 fingers at 1 µA carry twice the stack current into a follower of twice M10's width. With 22 µA in each load that is 20 · (2·16 − 14) µA = 360 µA. Section II's equation 3 would give 852 µA for the same devices. The array moves M32's overdrive away from that point by the (1 − √K) term of equation 4, and the search trims the rest. The stage bench (`make sim BENCH=stage`) prints the law as law_ua beside its code sweep, with iq_code13_ua and law_error_pct. Its runs at each corner (`signoff sim`, output stage extracted) read as follows, the last column being the change of I_Q at code 16 from 3.0 to 3.6 V.

| Corner | I_Q at code 13 (µA) | Law (µA) | Error (%) | I_Q at code 16 (µA) | Step at code 16 (%) | Supply change (%) |
|---|---|---|---|---|---|---|
| tt | 402.4 | 360 | 11.8 | 371.3 | 2.67 | 3.16 |
| ss_cold | 389.9 | 360 | 8.3 | 360.2 | 2.62 | 3.68 |
| ss_hot | 393.8 | 360 | 9.4 | 362.2 | 2.78 | 2.82 |
| ff_cold | 413.3 | 360 | 14.8 | 382.6 | 2.56 | 3.41 |
| ff_hot | 412.8 | 360 | 14.7 | 380.5 | 2.71 | 2.57 |

The measured current lies 8 to 15% above the law, which is well inside the trim range, and the search trims the difference. The change with the supply is above the 1% that the trim budget books for it, and stays listed in signoff/pending.

```
            Rf 5k (rppd)
        +---/\/\/---------------------------+
VIN -/\/\/-+-> [input_stage] -VA-> [output_stage] --+-- OUT -> 300 Ω ∥ 150 pF
    Rin 5k |   2-stage Miller   |  EA_N -> M32 (VSSO)|
REF -------+-> (+)              |  EA_P -> M31       |
                                |  M32S 1:20 -> SENSEDEVICE+-----+
IREF -> [bias] -> tails, 19.8 µA comparison copy -> SENSE       |
      [comparator] sense switch, SENSE against REF -> [level_shift] -> CMP
CLK, EN -> [minab_trim, VDDD] -> CODE[4:0] -> [level_shift] -> K array of EA_N
                                 DONE -> [level_shift] -> SENSEON
```

## Blocks

| Block | File | Contents | Current from VDD at the start code (µA) |
|---|---|---|---|
| input_stage | ip/input_stage.spice | PMOS pair 200/2 a side on a 40 µA tail, NMOS mirror, NMOS common source of 150 µA, 21 pF C_D with an rppd nulling resistor, a line gate and a first-stage hold for the sleep and the wake-up, a start capacitor on the load's gate | 167.0 |
| output_stage | ip/output_stage.spice, layout/output_stage.py | EA_N with the K array, EA_P, M31, M32, M32S, stack feeds cascoded from rail-referred diodes, followers cut by READY, Miller capacitors with MOS nulling resistors, READY clamp | 561.1, of which 379.3 in M31 and M32 |
| bias | ip/bias.spice | cascoded IREF diode and comparison copy, tail copies, NMOS diode and sinks, READY detector with hysteresis on the supply and on IREF, a delay of READY's rise (1 µA into 0.6 pF), the sleep switches of the reference, the NMOS bias and the supply divider, and the input stage's hold (1 µA into 0.15 pF) | 139.7 |
| comparator | ip/comparator.spice | sense switch in M32S's drain, continuous time, two stages and an inverter, second stage cut and held while READY is low, bias branch, tail and second stage cut while SENSEON is low | 14.6 |
| level_shift | ip/level_shift.spice | seven up shifters with true and complement outputs (the code bits, DONE for SENSEON and PD for SLEEP and AWAKE), a down shifter for CMP and one for READY that stays low without VDD | below 0.001 |
| feedback | ip/feedback.spice | Rin and Rf, 5 kΩ rppd each | none |
| minab_trim | rtl/minab_trim.sv | synchronisers, 8-cycle wait, four cycles a bit, start code 16 | on VDDD |

The block currents are from the supply bench (`make sim BENCH=supply`), an operating point at tt, 3.3 V and 27 °C with the output stage extracted from its layout, the trim held at the start code and each block on its own branch of VDD and DONE low as during the search, 882.4 µA in all (`signoff sim` at commit 8bab554, the same to 0.1 µA as before the power-down switches). With DONE high the sense path rests and the same bench reads 848.3 µA, 34.1 µA less. Like the other small-signal benches it takes its operating point from Newton, started from nodesets on the nodes of every block and latch. The bias block's figure includes the tail and bias currents that it sources into the other blocks.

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
| DONE | output | VDDD | high once the trim code is frozen, which also rests the sense path |
| CODE[4:0] | output | VDDD | trim code, for test |
| PD | input | VDDD | asynchronous power-down, high to sleep, the code and DONE kept through the sleep |

READY rises once the IREF copy is present and VDD is above a threshold of 2.50 V (ff_hot) to 2.85 V (ss_cold), 2.68 V at tt, and its detector has hysteresis. It falls again 0.29 to 0.37 V lower, at 2.20 to 2.49 V, or at about half the IREF at which it rose (bias bench, `signoff sim` at each corner, schematic). Its rise is delayed by about 1 µs, a 1 µA copy of IREF charging 0.6 pF, and takes about 0.3 µs, so the clamps never let go in the bias's own settling and the power-up is a smooth event for the simulator, while its fall follows the detector's trip within nanoseconds. A dip of VDD shorter than the detector's response does not trip it, even below the falling threshold, and READY then stays high. While READY is low the followers' cascodes cut both followers from their supply, weak clamps hold both output devices off, and the comparator's second stage is cut from VSS and held at VDD. With IREF missing or only partly present, or VDD below the threshold, DONE stays low, and through a slow ramp of VDD or of IREF neither output device then carries more than 10 µA. A fast ramp fails that bound, since with IREF missing a 5 µs VDD ramp passes more than 10 µA through both output devices at ff_hot. The READY that reaches the logic is low whenever VDD is below the threshold and VDDD is present. Rising EN starts the search once READY has passed its synchroniser. VDD, REF and VIN must stay steady from EN until DONE, since the search reads the output device's current. A step of VDD inside its range during the search, such as from 3.6 to 3.0 V over 1 µs, can leave a wrong code with DONE high, and EN must then be lowered and raised again once VDD is steady. If READY falls before DONE the search restarts from code 16. DONE rises 29 µs after EN when READY is already high (a whole-circuit run at tt with EN raised again after DONE, ngspice on the cal deck, extracted), and 31 to 33 µs after an EN raised during a 5 µs supply ramp (cal bench).

Once DONE is high nothing reads CMP until EN starts a new search, so the sense path rests. SENSEON, the complement of DONE up-shifted to VDD beside the code bits, opens an NMOS switch in series with M32S's drain and cuts the comparator's bias branch, tail and second stage, whose output is then held low as READY low holds it. M32S's drain falls to VSS and carries nothing, and SENSE rises to VDD through the comparison copy, whose current falls to leakage. While the path runs, the switch drops at most 9 mV at 20 µA with SENSE at REF (comparator bench, `signoff sim` at each corner, schematic). Without the rest, M32 passes its idle current near every zero crossing of the load current, so SENSE swung from rail to rail and the comparator flipped at the signal's harmonics, which is where the long transients stopped on a too small timestep. Every reading of M32 is VSSO's current with nothing taken off, since M32S returns to VSS. EN low drops DONE at once and the path runs again, and the 8-cycle wait covers SENSE's settling before the first decision of the new search.

## Power-down

PD is a VDDD input, shifted up to VDD beside the code bits, and high puts the IP to sleep. In the bias block a PMOS switch opens the reference diode's gates from the IREF pin while a pull-up turns every IREF copy off, an NMOS ties the pin to VSS so that the sink outside draws nothing, the NMOS bias is pulled to VSS, and the supply divider of READY's detector opens at its foot. PD is also a third input of the detector's gate, so READY falls within nanoseconds, the clamps hold both output devices off and the comparator is held. The trim code, DONE and the resting sense path are kept, since READY low after DONE does not restart the search, and CLK may stop. OUT is released to the load and the feedback resistors. The input stage's line gate ties its output VA to OUT while HOLD is high, so VA follows the line through a sleep of any length, and XMSETTLE holds the first stage on its mirror diode, which keeps the second stage off while the bias is off and leaves the line no path through the gate.

The wake-up is timed from the bias, never from CLK. When PD falls the bias returns within about 0.3 µs, and the input stage wakes with its loop closed through the line gate and Rf, its first stage held at its working level so that C_D keeps its working charge, while a 3 pF capacitor on the gate of XM7 keeps the second stage's load from coming up ahead of it. READY rises about 1 µs after the detector sees the IREF copy, over about 0.3 µs, and the clamps let go. HOLD falls about 0.2 µs after READY starts to rise, through 1 µA into 0.15 pF, and the line gate and the first stage let go together. A sleep during the search restarts it once PD falls, as a READY dip does, PD high before EN holds the search until PD falls, and EN low during a sleep resets the code to 16 and DONE low.

| State | Figure | Source |
|---|---|---|
| asleep | VDD and VDDD current 0.0005 to 0.46 µA over the five corners, 0.0025 µA at tt, settled | pd bench, an operating point with PD high and the clock stopped |
| asleep | trim code and DONE unchanged by a sleep of 100 µs with the clock stopped | sleep bench |
| waking after a trim | OUT within 10 mV of its final value and both output devices within 368 to 432 µA 1.70 to 2.03 µs after PD falls, OUT's largest departure 40.5 to 51.1 mV | sleep bench |
| waking with VA forced to either rail at the sleep's start | OUT within 10 mV 1.41 to 2.04 µs after PD falls, largest departure 47.7 to 57.1 mV | wake bench, code 16 |
| asleep during the search at ss_cold | search restarted, trim 405.9 µA 29.4 µs after READY returns | sleep_search bench |

The figures are from the clean-clone CI run of commit de6d0c3, with the output stage extracted and the input stage and bias, which set the wake-up, from their schematics. The wake bench holds the code at 16 with the small-signal fixture's DC sources, not through the kit's buffers. The pd bench reads only the IP's analog blocks and the stdcell drivers of its pins. The trim logic runs in d_cosim, which has no supply, so its own cells' leakage on VDDD is not in the figure.

## Layout

The core drawn is the whole output_stage cell, placed by layout/output_stage.py from the kit's nmosHV, pmosHV, cmim, ptap1 and ntap1 cells. `make layout` writes build/gds/output_stage.gds, which is never committed. Each row of devices has a substrate or well tie strip along its foot and a channel of Metal4 tracks above it, one track a net. Gates leave their poly straps on Metal2, drains on Metal2 and sources on Metal3, and every net runs on a Metal5 trunk at the left edge, where the ports are labelled. The Miller capacitors sit below the rows as five MIM plates, whose top plates are reached through TopMetal2.

| Group | Drawing |
|---|---|
| EA_N pair, EA_P pair | ABBA in two-finger runs, one dummy finger at each end |
| n loads with every copy (K array, stack feed, minimum-current copies, the feeds of pbias and nmirrorcas) | one row, mirrored about its centre, array bits spread from the ends inwards |
| p loads with every copy, the feed of nbias among them | one row, mirrored about its centre |
| stack feed and stack, both sides | each 1:2 mirror split about its diode (4, 4, 4 fingers) between its two cascodes, the stack split about M10 (2, 2, 2 fingers), then the copies' and the follower's cascodes and the bias diodes |
| M32 with M32S and M11 | one row, M32S either side of M11 at the centre, dummies at the ends |
| M31 with M11P | one row, M11P at the centre, dummies at the ends |

Every ratio is a count of fingers of one width. `signoff run signoff/output_stage.toml` finds no DRC error in the kit's deck and an LVS match, on 2.45·10⁵ µm² of bounding box. The greatest distance from N+ active outside a well to a substrate tie is 16.85 µm, against 20 µm for LU.b, and no wide-metal spacing falls below the kit's rule (meas/rules.py). doc/layout.png shows the drawing (`make picture`).

## Model

model/minab_model.sv is a real-number SystemVerilog model of the closed loop, with every voltage taken about mid supply. The input stage steers gm·(REF − SUM), limited to its tail current, into C_D, which leaks through gm/A0 to give its DC gain, and its output follows through the second pole. The output stage is a gain with one pole and the rail levels that clip it. The feedback resistors form SUM, and the quiescent current follows the trim code as

I_Q = I_16·(K_16/K)^n·exp(b·ln²(K_16/K)), with K = (23 + code)/38.75,

a fit about code 16 of the stage's law I32 = (W/L)32/(W/L)11·(2·I6 − I9), which holds at code 13, scaled by the (1 − √K) term of the reference's equation 4.

Each state advances by the exact solution of its first-order equation over one step. The command bench model runs three block benches of benches/model/ through the sign-off header and netlist at the corner: the input stage alone for gm (the pair's current into its output node held at its operating point, so that C_D takes no part), C_D (copies of the netlist's plates), the tail current, the DC gain and the second pole, the output stage for its gain, bandwidth and clipping levels, and a sweep of all 32 codes for the current law. It then finds the model's unity-gain frequency by bisection on the loop gain of model/ugf_bench.sv, runs benches/ac.sp on the transistors, and prints ugf_error_pct. The closed loop then takes the same input steps on the transistors (benches/model/step.sp, from the Newton operating point) and on the model (model/step_bench.sv): half a volt down from mid supply, then 1 V up and 1 V down about mid supply, 2 µs apart. slew_error_pct is the model's error in the output's slew rate over 10 to 90% of each 1 V step, the worse of the two edges. The model never takes the loop figure that it is compared on.

The model's pd input puts it to sleep: its output stage stops driving and OUT relaxes to where the load and the feedback resistors leave it, through their time constant, the input stage's output is held at OUT as the line gate holds VA, and I_Q is zero. When pd falls, I_Q and the output stage's drive return as 1 − exp(−t/WAKE_TAU) after WAKE_DELAY, and the hold lets go HOLD_TIME (0.2 µs) later. The model bench takes WAKE_TAU and WAKE_DELAY at the corner from benches/model/wake.sp, a wake-up of the transistors at code 16, through the 10 and 90% points of M32's current, and prints them as wake_tau_us and wake_delay_us.

`make model-thd` and `make model-trim` run the model at every corner and rewrite doc/model-thd.md, doc/model-trim.md and the datasheet's curves. The recorded runs were made with gm measured on its own, model-trim and plots at commit 43b8da7 (model-trim's record came out as before) and model-thd at commit 4346e61. The model's THD at 5 kHz and 3.0 V stays at a numerical floor until the rails clip, since the model has no crossover distortion, so it gives only the clipping knee. `make thd-points` runs the thd bench on the circuit at tt and 3.0 V at 0.5 to 2.8 Vpp, one run at a time, and records THD against amplitude in doc/thd-points.csv, which doc/thd.png sets beside the model's curves. A run that stops on a too small timestep is recorded with the time at which it stopped, and the curve marks its amplitude with a dotted line. The largest amplitude on a 0.1 Vpp grid that holds -40 dBc is 2.5 Vpp at tt, 2.6 at ss_cold and ff_cold and 2.2 at ss_hot and ff_hot, against 2.49, 2.59, 2.59, 2.20 and 2.29 Vpp in the same order from the swing bench at 1 kHz on the transistors. The search on the model trims every start current at code 16 between 240 and 622 µA into 368 to 432 µA at every corner, and ends on 396.0 to 407.0 µA wherever it stops on codes 1 to 30. doc/loop.png (`make plots`) shows the loop gain of the ac bench from its Newton operating point.

## Logic

rtl/minab_trim.sv holds two-register synchronisers for EN, READY and CMP, an 8-cycle wait and a successive-approximation search of four clock cycles a bit, from code 16. EN low resets it at once, and READY low during the search restarts it from code 16. Only EN low drops DONE, so a READY dip after DONE leaves the code, DONE and the resting sense path alone.

| Check | File | What it does |
|---|---|---|
| logic bench | benches/logic_bench.sv | around the model's current law at typical, a start current for each of the 32 codes, an EN glitch during the search, a short EN pulse while idle, a 0.3 µs READY dip during the search and one in the wait, READY late (in those three cases DONE must come at least 29 cycles after READY's last rise), the clock stopped after DONE, a READY dip after DONE, EN low and high again after DONE, and EN low without a clock, then PD as the analog gives it (READY low within nanoseconds, back 1.5 µs after PD falls): PD during the search with the clock running and stopped, a PD pulse of 0.3 µs, a sleep of 100 µs after DONE with the clock stopped and restarting, EN low during a sleep, and PD high before EN, with CMP high while READY is low and every check failing on an unknown, printing its failures |
| reset test | benches/reset_test.sv | Icarus from unknown registers, counts unknown or floating outputs after EN low, with the clock running, with READY low, with READY floating, and with EN low during a sleep with the clock stopped and then restarting |
| flow | flow/run.sh | the stock OpenROAD flow on sg13g2_stdcell at a 1 µs clock with a 5% derate and 5 ns of setup and 0.2 ns of hold uncertainty, hold repaired to 0.1 ns beyond it at its slow and fast corners, then route violations and the worst setup and hold slack of both corners from the routed parasitics |

The flow stops before its lvs target, which fails as installed, and says so. `make flow` runs it into build/flow.

## Results

Every figure below is from the clean-clone CI run (`bash .ci/run`, which runs `signoff run` on signoff/output_stage.toml and signoff/minab.toml) of commit de6d0c3. It ran at the five corners of the specification (tt at 3.3 V and 27 °C, ss_cold and ss_hot at 3.0 V, ff_cold and ff_hot at 3.6 V), with VDD at 3.0 V where the row says so. The output stage is simulated from its extracted layout in every bench, and the other blocks from their schematics. The output-stage margin row uses the output stage alone, so it is wholly extracted. The model rows compare the model, with block figures taken at the corner and gm measured on its own, against the same circuit. The rows below the specification's own are the project's rows for the states a chip meets outside those benches, and the two supply rows set VDD themselves.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| Closed-loop gain error, 2 Vpp at 1 kHz after calibration (%) | ≤ 1 | 0.0012 | 0.0012 | 0.0018 | 0.0010 | 0.0014 |
| Phase margin of the application loop (°) | ≥ 50 | 77.5 | 79.6 | 77.6 | 76.6 | 75.0 |
| Open-loop DC gain (dB) | ≥ 70 | 105.7 | 106.4 | 103.5 | 107.1 | 104.3 |
| Quiescent current after calibration, worse device (µA) | 368 to 432 | 409.0 | 405.9 | 400.3 | 410.7 | 399.5 |
| Same, 10 mismatch samples, least to greatest (µA) | 368 to 432 | 395.0 to 418.3 | 391.4 to 421.6 | 395.0 to 418.4 | 394.5 to 424.7 | 393.6 to 416.3 |
| Calibration time from EN raised during a 5 µs supply ramp (µs) | ≤ 40 | 32.0 | 33.0 | 33.0 | 31.0 | 31.0 |
| THD at 1.6 Vpp, 5 kHz, VDD 3.0 V (dBc) | ≤ -60 | -95.1 | -94.2 | -95.8 | -95.7 | -96.6 |
| Swing at -40 dBc, 1 kHz, VDD 3.0 V (Vpp) | ≥ 2.0 | 2.49 | 2.59 | 2.20 | 2.59 | 2.29 |
| Output noise at 10 kHz (nV/√Hz) | ≤ 60 | 36.4 | 31.0 | 46.9 | 29.2 | 44.5 |
| Supply current after calibration (mA) | ≤ 1.6 | 0.875 | | | | |
| Phase margin of the output-stage loops, worst of idle and ±3.3 mA (°) | ≥ 45 | 59.8 | 53.0 | 63.1 | 50.8 | 63.3 |
| Unity-gain frequency of the model against the transistors (%) | ≤ 15 | 0.25 | 0.89 | 1.19 | 1.53 | 1.36 |
| Slew rate of the model against the transistors, 1 V steps, worse edge (%) | ≤ 15 | 5.41 | 5.72 | 6.15 | 4.39 | 4.95 |
| Calibration time from EN raised 2 µs after VDD has reached 3.0 V, and 3.6 V (µs) | ≤ 40 | 29.0, 29.0 | 29.0, 29.0 | 29.0, 29.0 | 29.0, 29.0 | 29.0, 29.0 |
| VDD current with IREF missing, over the last of 10 ms (mA) | ≤ 0.1 | 0.0033 | 0.0028 | 0.0027 | 0.0041 | 0.0040 |
| Quiescent current trimmed at VDD 3.0 V and read at 3.6 V (µA) | 368 to 432 | 415.4 | 421.2 | 411.6 | 420.9 | 410.0 |
| Quiescent current trimmed at VDD 3.6 V and read at 3.0 V (µA) | 368 to 432 | 392.0 | 385.9 | 389.8 | 396.3 | 389.1 |
| Larger of M31's and M32's currents while READY is low, slow VDD and IREF ramps (µA) | ≤ 10 | 3.2 | 4.6 | 2.2 | 3.9 | 1.6 |
| Runs with READY high on VDDD while VDD is below 2.4 V | 0 | 0 | 0 | 0 | 0 | 0 |
| VDD and VDDD current asleep, settled (µA) | ≤ 1 at tt, ≤ 5 | 0.0025 | 0.0005 | 0.021 | 0.0038 | 0.46 |
| Bits of the code and DONE changed by a sleep of 100 µs, clock stopped | 0 | 0 | 0 | 0 | 0 | 0 |
| Wake-up after a trim and that sleep, to OUT within 10 mV and both devices within 368 to 432 µA (µs) | ≤ 10 | 1.82 | 1.91 | 2.03 | 1.70 | 1.76 |
| OUT's largest departure in that wake-up (mV) | ≤ 100 | 43.7 | 51.1 | 43.9 | 42.4 | 40.5 |
| Wake-up at code 16 with VA forced to either rail, to OUT within 10 mV, worse run (µs) | ≤ 10 | 1.51 | 1.55 | 2.04 | 1.41 | 1.59 |
| OUT's largest departure in those wake-ups, worse run (mV) | ≤ 100 | 55.2 | 56.5 | 47.7 | 57.1 | 50.5 |
| Quiescent current at the start code, before the search (µA) | printed | 379.1 | 367.3 | 370.4 | 391.1 | 389.6 |
| Pre-trim spread over 10 mismatch samples (sigma over mean, %) | printed | 5.4 | 5.8 | 4.4 | 6.1 | 4.7 |
| PSRR from VDD at 1 kHz (dB) | ≥ 70, stretch | 104.3 | 106.0 | 102.7 | 103.6 | 99.2 |
| PSRR from VSS at 1 kHz (dB) | ≥ 70, stretch | 60.0 | 60.5 | 57.0 | 62.7 | 59.2 |

Every row is met at every corner but the stretch row on VSS rejection, which stays in signoff/pending. The mismatch samples trim to codes 8 to 16 at tt, 7 to 15 at ss_cold, 8 to 15 at ss_hot, 8 to 17 at ff_cold and 10 to 17 at ff_hot, inside the codes 2 to 29 that leave two spare at each end. The devices that power-down added draw mismatch of their own, so the ten samples of each corner are other draws than those of the runs before it. At 100 fixed-seed samples at ss_cold and at ff_cold (`make mismatch`, recorded in doc/mismatch.rst with its run at commit ef30bb2, before power-down, and not run again since), every sample ran through and trimmed to 385.2 to 431.0 µA on codes 8 to 20, with a sigma of 1.85 and 1.97% and a pre-trim spread of 5.46 and 5.67%. After DONE the cal bench reads SENSE at VDD at every corner and 0.3 pA (ss_cold) to 2.5 nA (ff_hot) through the sense switch, so the sense path rests. DONE stays low with IREF missing at every corner. The input offset has a sigma of 0.30 mV over 10 samples at typical, against the stretch limit of 2 mV. At ss_cold the project's own rows give 405.9 µA after a 1 ms supply ramp with EN raised once VDD has settled, 405.9 µA after a 0.3 µs dip of VDD to 2.0 V during the search, which restarts it and ends 29.1 µs after READY returns, and 405.9 µA after a power-up asleep with EN raised during the ramp and a sleep of 2 µs during the search, which restarts it and ends 29.4 µs after READY returns. While READY is low with the bias partly present, the input stage holds the line through its line gate, and the partial-bias bench meters that gate's current out of its reading of M31. The supply rows search at one end of the range, with codes 12 to 14 at 3.0 V and 14 and 15 at 3.6 V, and read the worse output device 10 µs after VDD has moved to the other end. The swing bench steps the output through 1.6, 2.0 and 2.2 to 2.7 Vpp, and its figure is the largest step that holds -40 dBc. The drawn core's own configuration gives the output-stage margin at its corners tt, ss_cold and ff_hot, 53.0° at worst.

The transistors' loop crosses unity gain at 0.64 MHz (ss_hot) to 1.27 MHz (ff_cold), and the model at 0.64 to 1.25 MHz. The logic bench ran its 179 checks without a failure, the reset test found no unknown output, and the flow routed the trim logic with no violation, a worst setup slack of 793.6 ns and a worst hold slack of 0.108 ns over its slow and fast corners, both after the clock's uncertainty. The small-signal benches (ac, noise, psrr, psrr_vss and offset) take their operating point from Newton at the resting equilibrium, and no run of the sign-off fell back to ngspice's transient operating point. The seven planted faults are all caught, the C_D fault with a phase margin at every corner, the wait that ignores READY by eight failures of the logic bench, and the supply divider left without its sleep switch by 3.34 µA of sleep current at tt. The calibration times name the order of power-up in which they were run: the specification's row raises EN during the 5 µs supply ramp, which the power-up rules forbid, and the two supply rows raise it 2 µs after VDD has reached 3.0 or 3.6 V, the order that they state.

## Use

The project needs `signoff`, the sign-off command of this design flow, with ngspice 45 (with d_cosim), Icarus Verilog 13, OpenROAD with OpenROAD-flow-scripts under FLOW_HOME, and the IHP SG13G2 kit under PDK_ROOT. The model records and the datasheet's curves also need matplotlib. Only a run whose last line is SIGNOFF PASS is signed off. A row of signoff/pending under a key of the sign-off holds the verdict at SIGNOFF OPEN at best, and .ci/run prints the list at its end whatever the verdict. The rows there are the project's own: psrr_vss the stretch row on VSS rejection, which the sign-off prints as missed, iq_supply_change the trim budget's term for the supply, which the stage bench reads above its 1%, and ci_time the time of the clean-clone CI run, over its aim of 30 minutes on the present machine.

| Command | What it does |
|---|---|
| `make top` | builds the trim logic and runs the whole circuit at typical, printing its figures |
| `make layout` | draws the output stage core into build/gds/output_stage.gds |
| `make test` | builds the logic and the layout, runs the pytest tests of meas/ and model/, then `signoff run` on signoff/output_stage.toml and signoff/minab.toml |
| `make sim BENCH=cal CORNER=ss_cold` | one bench at one corner |
| `make crossings` | the block benches at the crossings of the specification's ranges, outside CI |
| `make mismatch` | the cal bench at 100 fixed-seed mismatch samples at ss_cold and at ff_cold, outside CI, into build/mismatch |
| `make thd-points` | the thd bench at tt and VDD 3.0 V at eight amplitudes, one run at a time, outside CI, into doc/thd-points.csv and doc/thd.png |
| `make model-thd` | THD against amplitude on the model at every corner, into doc/model-thd.md and doc/thd.png |
| `make model-trim` | the calibration over the whole trim range on the model at every corner, into doc/model-trim.md and doc/iq_code.png |
| `make plots` | the loop gain of the ac bench at every corner, into doc/loop.png |
| `make flow` | the trim logic through the OpenROAD flow into build/flow |

On a fresh machine `bash .ci/run` installs pytest, numpy and klayout, calls `make test` and prints the open items of signoff/pending. On the 8-core machine of this project the whole CI run from a clean clone with an empty HOME (commit de6d0c3) took 67.7 minutes and ended SIGNOFF PASS for the drawn core and for minab. Of that, the drawn core's configuration took 189 s of wall time for its rows, the specification's and the project's rows 3470 s and the seven planted faults 372 s. The rows simulated 25,727 s in all. The time is over the aim of 30 minutes and stays in signoff/pending. The machine is slower than the one of the earlier runs: the cal deck simulated 10,447 s over its 55 runs, against 8,320 s in the run of commit 3e41d4d and 4,503 s in the run of commit ef30bb2 with nearly the same deck, and the dip deck of commit 63fb254, run here by `signoff sim` beside seven other runs, took 290 s against 214 s in the CI run of commit 3e41d4d. Power-down's own benches simulated 2,273 s (sleep, sleep_search, wake and pd), with the model bench's wake deck besides, which scales to about 1,090 s on a machine where the cal deck's 55 runs take 5,000 s, above the 1,000 s that the budget books for power-down.

| Bench | Runs | Simulation (s) | Longest run (s) |
|---|---|---|---|
| cal | 55 | 10447 | 235 |
| swing | 5 | 3015 | 698 |
| model | 5 | 1630 | 395 |
| sleep | 5 | 1549 | 365 |
| top | 5 | 1523 | 347 |
| thd | 5 | 1240 | 294 |
| noref | 5 | 1122 | 256 |
| supply_rise | 5 | 1066 | 255 |
| supply_fall | 5 | 1060 | 249 |
| loop | 5 | 929 | 201 |
| partial_bias | 5 | 619 | 142 |
| sleep_search | 1 | 397 | 397 |
| dip | 1 | 319 | 319 |
| wake | 5 | 265 | 57 |
| ramp | 1 | 245 | 245 |
| offset | 10 | 70 | 9 |
| pd | 5 | 62 | 15 |
| ac | 5 | 62 | 27 |
| psrr | 5 | 37 | 15 |
| noise | 5 | 36 | 15 |
| psrr_vss | 5 | 32 | 10 |

Each figure is the time from a run folder's netlist to its log's last write (for the model bench, from its folder's first file to its last), single-threaded, with up to eight runs at once. The decks that co-simulate the trim logic run at the trtol of 1 that ngspice sets for an XSPICE device, which costs about twice the timepoints at each clock edge, since at 7 nine of the cal deck's 55 runs stopped on a too small timestep (see the note on the truncation tolerance under the co-simulation). The 5 µs supply ramps of the whole-circuit decks have corners 0.25 µs apart up to 0.3 of their end, where ngspice restarts its step, since a 0.5 µs step across the hv devices' wake stopped about one run in a hundred at ff_cold (see the note on the supply's wake). The first clean-clone run of the power-down circuit, of commit 8bab554, took 63.4 minutes and failed one run of the cal deck, sample 5 at ss_cold, on a too small timestep at READY's detector (see the note on the cal deck at READY's detector). The earlier runs took 41.5 minutes (commit 3e41d4d), 25.1 minutes (commit ef30bb2), 24.2 minutes (commit 3d61ce9), 43.5 minutes (commit 79929ac) and 41.2 minutes (commit 74bfe20). The lock check needs the specification's folder beside the project, so a lone clone reports it as not applicable, and `signoff run signoff/minab.toml --only lock` passes in the project's own tree.

## Files

| Folder | Contents |
|---|---|
| ip/ | one hand-written subcircuit a block, and the two wiring cells |
| layout/ | the script that draws the output stage core, and the one that renders doc/layout.png |
| rtl/ | the trim logic and its d_cosim wrapper |
| model/ | the real-number model, its unity-gain, THD and trim benches, the model bench and the script behind the model records and the THD points |
| flow/ | the flow configuration, constraints and script of the trim logic, and its timing report |
| benches/ | ngspice decks, one a bench, the fixtures they share (the Newton start of the small-signal benches among them), the model's block decks in benches/model/, and the logic bench and reset test |
| meas/ | THD and quiescent-current measurements used by the benches, and the two kit rules measured on the layout |
| tests/ | pytest tests of meas/ and of the model bench, their inputs in tests/cases/ (the layout tests draw theirs at run time), and planted faults in tests/faults/ |
| signoff/ | the configurations (minab.toml, output_stage.toml for the drawn core, crossings.toml outside CI), the copy of the specification's limits and the pending list |
| doc/ | the datasheet and its curves, the model records, the THD points of the circuit, the design review table, the crossing figures, the mismatch record, the layout picture and a note for each design failure met |
