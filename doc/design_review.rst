Design review
=============

Cases R1 to R11 are those of the MINAB plan review, found by reading and hand calculation before any circuit was designed. Case S1 comes from a second reading of the plan. Each case below is a concrete operating point that the plan failed. The table keeps the case, its severity, the change that answers it and the run that covers it today. Figures in this first table come from ``signoff run signoff/minab.toml`` on the schematic, before the output stage was drawn, unless a block bench is named, and the runs named ``signoff sim`` were made once outside CI.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by, present figure
   * - R1
     - At ss_cold and 3.0 V the follower that lifts M32's gate stops near 1.55 V, so an M32 sized for a 1.9 V gate bottoms out near 0.65 to 1.0 V and the swing falls to 1.0 to 1.7 Vpp.
     - blocks swing, thd
     - M32 is sized from the real gate ceiling (W/L 312 at L 1.6 um) and the stack feed lifts that ceiling further (see the output-stage note). M31 likewise, with its follower's well on its source.
     - swing row at every corner, worst 2.20 Vpp at ss_hot and ff_hot. The stage bench at ss_hot sank 6.2 mA at 0.5 V before the stack-feed cascodes were rebiased.
   * - R2
     - One code moves the quiescent current by (Vov10/Vov32) times 2.6%, 7 to 10% at a gain near 10, which alone uses the whole window.
     - blocks iq_calibrated
     - The array sits in EA_N alone, which halves the step. The comparison current is 1.15% low, half a step, so the search leaves the nearest code.
     - Stage bench with signoff sim, step at code 16 of 2.31% at tt (2.0 to 2.5% over the five corners in the runs before the stack-feed cascodes were rebiased). iq_calibrated 396.5 to 403.1 uA over the five corners.
   * - R3
     - A 1:20 sense copy needs a large M32 to match, and a large M32 puts its gate pole inside the output-stage loops.
     - blocks iq_calibrated_mismatch or phase_margin
     - M32S has 40 um2 of gate (25/1.6 against 500/1.6). In the loop and stage bench runs before the stack-feed cascodes were rebiased, the pole at M32's gate was 18 to 21 MHz against a crossover of 10 to 17 MHz, short of the planned factor of three. A 9.6 pF Miller capacitor holds the margin instead. Meeting the factor would take about three times the follower current, which is left open.
     - iq_calibrated_mismatch, 10 samples, 391.0 to 417.3 uA. output_stage_pm worst 52.6 deg at ff_cold.
   * - R4
     - A plain comparison copy at 1.8 V of VSD against the IREF diode at 1.0 V trims the current 2.4 to 2.9% high at 3.6 V.
     - blocks iq_calibrated at 3.6 V
     - The IREF diode and the comparison copy are both cascoded from one cascode gate.
     - iq_calibrated at ff_cold and ff_hot, 396.5 and 398.3 uA.
   * - R5
     - During the search the output offset sends 20 to 27 uA into the load, so M31 carries 5 to 7% more than the trimmed M32.
     - blocks iq_calibrated_mismatch for M31
     - The cal bench reads M32 at VSSO and M31 as that plus the load and input currents, and meas/iq.py judges the worse device.
     - cal bench prints iq_n_ua and iq_p_ua. offset_sigma 0.25 mV sigma at typical on the schematic, and 0.30 mV with the output stage extracted in the CI run of commit 493848b.
   * - R6
     - Harmonics are divided by the loop gain at their own frequency, about 30 dB at 15 kHz at the slowest corner, so an output stage of -25 dBc gives only -55 dBc.
     - blocks thd
     - The output stage's own THD is held at -35 dBc or better at 1.6 Vpp and 3.0 V.
     - loop bench thd_dbc, -49.4 dBc at tt after the stage change on the schematic, and -54.0 dBc at tt with the output stage extracted (signoff sim). thd row, extracted, -90.4 dBc at worst (ss_hot) in the clean-clone CI run of commit 493848b.
   * - R7
     - A 40 uA pair near weak inversion with 20 pF of C_D crosses near 5 MHz at ff_cold, onto the output-stage poles.
     - degrades phase_margin
     - C_D is sized from the pair's gm at ff_cold. At 21 pF the input stage alone crosses 2.6 MHz there, because the pair runs at gm/ID near 16 rather than deep in weak inversion.
     - input bench 2.57 MHz at ff_cold. phase_margin worst 79.4 deg at ff_hot.
   * - R8
     - EN rising while VDD ramps lets the search decide on a dead comparator and freeze code 0 or 31 with DONE high.
     - blocks iq_calibrated in that order of power-up
     - READY (IREF present and VDD above about 2.7 V) passes a synchroniser and the search waits for it. The cal bench raises EN during a 5 us VDD ramp.
     - cal bench, calibration_time 30.0 to 31.0 us with EN raised at 3 us.
   * - R9
     - A comparator held only to half a code can leave the search a code and a half from the target.
     - degrades the trim budget
     - The comparator resolves 0.1 uA at SENSE in well under 2 us.
     - comparator bench with signoff sim, 0.38 and 0.64 us at tt, 0.72 us at ff_hot, 0.66 us at ff_hot and 3.0 V.
   * - R10
     - Up shifters sized at ss_cold and 3.0 V can stick at slow, -40 C, 3.6 V and 1.08 V, where the cross-coupled PMOS are strongest.
     - degrades margin, can freeze a bit
     - The latch PMOS are 0.5/4 against 4/0.45 pull-downs, about thirteen times weaker in that case.
     - level_shift bench with signoff sim at ss_cold (-40 C, VDDD 1.08 V) and VDD 3.6 V, 2.55 ns rising and 5.49 ns falling.
   * - R11
     - A free-running 1 MHz clock makes each simulated millisecond cost 30 to 60 s, and the swing bench 6 to 12 minutes a corner.
     - degrades the CI time
     - The clock has a fixed count of 45 cycles and the swing bench steps its amplitude within one run.
     - whole CI run, clean clone with an empty HOME, 4.4 minutes on 8 cores before the output stage was drawn and 40.1 minutes with it extracted. With a Newton budget of 300 iterations before gmin stepping and looser charge and absolute tolerances in the long transient decks (see the notes on both), the run of commit 493848b took 16.7 minutes, inside the aim of 30.
   * - S1
     - With EN raised early and VDD ramping to 3.0 V over 1 ms at ss_cold, READY rises near 2.7 V and the search ends below 2.8 V, where the input and EA tails have lost headroom, so the frozen code is wrong once VDD settles.
     - blocks iq_calibrated in that order of power-up
     - EN may rise only once VDD has reached 3.0 V, which the port table states. READY stays a guard: if it falls before DONE the search restarts from the start code.
     - The project's own row iq_calibrated_slow_ramp (ramp bench, 1 ms ramp, EN raised after it, ss_cold) trims to 400.2 uA. An Icarus run of the logic alone, outside CI, showed the restart: READY falling in the middle of the search put the code back to 16 with DONE low, and the search then ran to its end. The early-EN case with a 1 ms ramp has not been simulated, since the port table rules it out.

Second round
------------

Cases F1 to F7 come from running the first circuit again at the corners outside CI, with cases its own benches did not cover, and cases P1 to P5 from a reading of the plan for the READY clamp, the trim centring, the layout and the model, by hand calculation. Figures marked extracted come from ``signoff run signoff/minab.toml`` with the output stage extracted from its layout and every other block on its schematic, in the clean-clone CI run of the README. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by, present figure
   * - F1
     - At ff_cold 10 mismatch samples trimmed to codes 21 to 31, one stopped at code 31 with 434.7 uA, and the pre-trim spread was 7.7% (sigma over mean). The mismatch row ran at tt alone.
     - blocks iq_calibrated_mismatch
     - The mismatch rows run at all five corners. Every device that sets the current law gained gate area (EA_N pair 432 um2 a side, EA_P pair 288 um2, loads and array at L 3 and 2 um, stack at L 3 um), the array became 23 fixed load fingers and five switched groups of 1 to 16, and the centre moved two codes low.
     - iq_calibrated_mismatch at every corner, codes 6 to 22 over the five corners and 391.2 to 425.0 uA, extracted
   * - F2
     - With IREF absent the output gates floated, and VDD drew 8.9 mA at tt, 6.3 mA at ss_cold and 14.1 mA at ff_cold.
     - unbounded supply current in that power-up order
     - While READY is low a clamp pulls M32's gate to VSS and M31's to VDD, and the comparator's second stage is held at VDD (see the note on the comparator without IREF).
     - the project's own rows ready_clamp_supply and ready_clamp_done (noref bench) at every corner, at most 0.023 mA (ff_cold) with DONE low, extracted
   * - F3
     - The input bench's behavioural tail settled at -423 V at ff, 125 C and 3.0 V, so the crossings were never recorded.
     - blocks the crossings
     - Block benches take their bias from kit-device mirrors, with a nodeset on the input bench. The crossings have their own configuration.
     - signoff/crossings.toml, 18 rows at four crossing corners, all met, figures in doc/crossings.rst
   * - F4
     - The swing bench stopped at 2.4 Vpp, so its figure was its top step.
     - hides the swing margin
     - The steps run on to 2.7 Vpp, past clipping at every corner.
     - swing row, extracted, 2.20 Vpp at ss_hot, where the next step of 2.29 Vpp reads -39.1 dBc (signoff sim)
   * - F5
     - The top bench compared only the size of the output with the input's.
     - hides a function fault
     - The bench fits OUT against VIN by least squares and judges the signed gain and the offset.
     - function rows, extracted, gain error 0.0010 to 0.0018%, fitted gain -0.99999 at tt
   * - F6
     - The pole at M32's gate lay below three times the output-stage crossover, with output_stage_pm at 52.6 deg at ff_cold before the gate rails were drawn.
     - degrades output_stage_pm after extraction
     - The factor of three is not met, since it would take about three times the follower current. The margin is shown on the extracted core instead, where the wire loads are the drawn ones.
     - output_stage_pm, extracted, 52.6 deg at ff_cold and 58.2 deg or more at the other corners; stage_margin of signoff/output_stage.toml, extracted, 58.2 deg at worst (ss_cold)
   * - F7
     - EA_N's gain was 5.4 against a gain near 10.
     - departs from the specification
     - Longer stack devices raise the overdrive of M10 and M12, and with it the gain.
     - stage bench with signoff sim at code 16, extracted, EA_N 6.7 to 8.0 and EA_P 7.2 to 7.9 over the five corners
   * - P1
     - M10 and M12 (1.25 and 5 um2) put about 7 mV on M32's gate, 3.2% of I_Q, and the 1:2 stack-feed mirror added 2.7%, so a 4% pre-trim target could not close.
     - blocks iq_calibrated_mismatch
     - The stack devices are 15 and 30 um2, the n-side stack-feed copies 42 and 48 um2 and the 1:2 mirrors 64 to 192 um2, and each group is drawn split about its diode. The p-side copies stay at 12 and 4 um2, since their boost is weaker.
     - iq_pretrim_mismatch at every corner, extracted, pre-trim spread 4.6 to 6.7% sigma over mean
   * - P2
     - The range was judged on the code law at ff_hot and 3.0 V. At ff_cold codes 16 to 31 span about 26% of log current, not 36%.
     - degrades the trim margin
     - The centre was set corner by corner from the stage bench's code sweep, about two codes low at the corners' middle.
     - cal codes at every corner, codes 10 to 17 at tt, 6 to 13 at ss_cold, 8 to 14 at ss_hot, 12 to 22 at ff_cold and 14 to 20 at ff_hot, extracted
   * - P3
     - Ratios were set partly by finger width (M11 at 14.75 um against 12.5 um, 1.032 um array units, xn6 at 0.9375 um).
     - blocks LVS as planned
     - Every ratio is a count of fingers of one width on the 10 nm grid, changed in the schematic before drawing.
     - output_stage LVS match in signoff/output_stage.toml
   * - P4
     - A deck with 45 clock cycles cannot finish a search restarted after about 16 us, and time counted from the first EN rise reads a restart as slow.
     - blocks the restart cases
     - Decks with a late event run the clock 40 cycles past it (the dip bench has 62), and count time from READY's return.
     - calibration_time_ready_dip at ss_cold, 29.3 us, extracted
   * - P5
     - The clamp follows READY at once, but the logic sampled READY once a microsecond, so a dip shorter than a clock period could spoil a decision without a restart.
     - degrades the trim in a supply dip
     - A low READY clears its synchroniser asynchronously, so any dip that drops READY restarts the search from code 16.
     - iq_calibrated_ready_dip at ss_cold, a 0.3 us dip of VDD to 2.0 V at 22.3 us, restarted and 401.4 uA, extracted

The plan review also found that the clamp devices add tens of fF and nA to the output gates, that the model's comparison of unity-gain frequency is not circular, and that the supply current after calibration stays near 0.87 mA against 1.6 mA. The model bench now takes gm, C_D, the second pole, the output stage's gain, pole and clipping levels and the code sweep from block benches, never from the loop, and its model_ugf row reads 0.43 to 3.76% over the five corners in the CI run of commit 493848b (extracted output stage). The supply current there is 0.899 mA at tt, extracted.

Third round
-----------

Cases T2 to T5, T9 to T16, H1, H2, H3 and H5 come from the third round of the MINAB plan review, which ran the signed-off IP outside the conditions of its benches. The other cases of that round, T1, T6 to T8 and H4 on the drawn core's current paths, belong to later work. Figures marked extracted come from ``signoff run signoff/minab.toml`` at commit 79929ac for T2 to T5 and T14 to T16 and at commit 3e41d4d for T9 to T13 and at commit de6d0c3 for H1 and H5, in their clean-clone CI runs, with the output stage extracted from its layout and the other blocks from their schematics, and figures of block benches from ``signoff sim`` at each corner. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - Case
     - Failing case
     - Fix
     - Covered by, present figure
   * - T2
     - A code trimmed at 3.0 V read 448 uA at 3.6 V (ss_cold, code 10), and one trimmed at 3.6 V read 365 uA at 3.0 V (ff_cold, code 17), since the followers' cascodes had gate and drain on the rails.
     - Split-supply runs found no single dominant path, and xn6c's gate on ncascode weighed as much as M12's drain (see the note on the supply after the trim). The stack-feed copies are cascoded from the rail-referred diodes nbias and pbias, and both 1:2 mirrors from nmirrorcas and nbiasmid, none of them taken from nstack or pstack.
     - iq_supply_rise 410.0 to 421.2 uA and iq_supply_fall 385.9 to 396.3 uA over the five corners, extracted. The stage bench's change at code 16 from 3.0 to 3.6 V is 2.57 to 3.68%, above the budget's 1% and listed in signoff/pending.
   * - T3
     - With IREF absent the comparator's hold fought its second stage as SENSE floated high, 255 uA after 10 ms at ff_hot, while the noref bench read the supply at 40 to 50 us.
     - XMRUN, gate READY, sits in series with the second stage on its drain side (see the note on the whole circuit's timestep failures for the side), and the noref bench runs 10 ms and reads the last millisecond.
     - ready_clamp_supply 0.0027 to 0.0041 mA and ready_clamp_done 0 at every corner, extracted. The comparator bench's held copy with its bias present and SENSE at VDD - 0.3 V draws 10.0 uA at tt, the bias diode alone (schematic).
   * - T4
     - With the bias partly present and READY low the weak clamps lost to the followers, 87 uA through each output device at VDD 2.45 V (ff_hot) and 192 uA through M32 with 4 uA of IREF.
     - xn12c's gate is READY and xp12c's READYB, so READY cuts the followers' supply and the clamps hold only leakage. READY's detector has hysteresis on the supply and on IREF, since it chattered at its threshold in a slow ramp (see the note on READY chatter).
     - ready_partial_bias, the larger of M31's and M32's currents while READY is low through a 1 ms VDD ramp and a 100 us IREF ramp, 2.8 to 5.9 uA against 10 over the five corners, extracted.
   * - T5
     - The README stated section II's 1/2 (W/L)32/(W/L)3 I0, 852 uA for these devices, while the stage sets 20 (2 I6 - I9), 384 uA at code 16.
     - The README, the datasheet and the model state I32 = (W/L)32/(W/L)11 (2 I6 - I9) and derive it from section II's equation 1 with M11 in place of M13.
     - The stage bench prints the law, 360 uA, beside its code sweep. Code 13, where the follower runs at M10's density, reads 389.9 to 413.3 uA over the five corners, 8.3 to 14.8% above the law (signoff sim, extracted).
   * - T9
     - The logic bench passed all 143 checks with READY ignored during the 8-cycle wait, which lost up to 8 us of settling after the clamps released, and its checks passed on an unknown.
     - The bench holds CMP high while READY is low, dips READY inside the wait, and checks in the late and both dip cases that DONE comes at least 29 cycles after READY's last rise. Every check compares with ``===``, so an unknown fails it. The planted fault ready_ignored_in_wait is that mutant.
     - logic_bench, 152 checks without a failure. The fault fails it with DONE 28.1, 22.4 and 24.0 us after READY's last rise, caught in the CI run.
   * - T10
     - The model's gm was taken as the gain at 100 kHz times 2 pi f C_D, so C_D cancelled and C_D at 0.5, 1 and 2 times gave the same model unity-gain frequency. The model's slew was compared with nothing.
     - The input bench reads gm as the pair's current into its output node held at its operating point, so the plates' C_D enters the model, and the closed loop takes half a volt down, then 1 V up and 1 V down about mid supply, on the transistors and on the model. A test moves the model's unity-gain frequency with C_D at 0.5 and 2 times.
     - model_ugf 0.30 to 1.65% and model_slew 4.41 to 6.16% over the five corners, extracted. The transistors' 10 to 90% times are 0.42 to 0.64 us (signoff sim of the model bench at each corner, output stage extracted).
   * - T11
     - Hold slack was 0.116 ns on a bare synchroniser hop at the fast corner, with no clock uncertainty in the constraints.
     - The constraints give the clock 5 ns of setup and 0.2 ns of hold uncertainty, and repair keeps its hold margin of 0.1 ns beyond them.
     - logic_hold 0.108 ns and logic_setup 793.6 ns after the uncertainty, with 30 hold buffers placed at clock tree synthesis in the CI run's flow.
   * - T12
     - The calibration time of 31 to 33 us was measured with EN raised during a 5 us ramp, which the power-up rules forbid, and the datasheet labelled it READY high. The stated order was timed nowhere.
     - The supply benches raise EN 2 us after VDD has reached 3.0 or 3.6 V, and their rows calibration_time_settled_low and calibration_time_settled_high time the search. The datasheet and the README name the order of each timing figure.
     - 29.0 us at 3.0 V and at 3.6 V at every corner, extracted, against 31.0 to 33.0 us for the specification's row in the ramp.
   * - T13
     - Offset, PSRR and pre-trim rows were labelled extracted though schematic blocks set them, and the THD curve plotted a floor of -133 dBc as distortion.
     - Those rows, the loop's rows and noise are labelled schematic, output stage extracted. The floor was the THD measurement's resampling grid, one point a period too many, and not the print precision. The grid now falls on the samples, the model prints 17 digits, and ``make thd-points`` overlays the transistors' THD at 0.5 to 2.8 Vpp.
     - The model's floor now lies near -295 dBc and its curve gives only the clipping knee. The transistors read -103.2 dBc at 0.5 Vpp to -87.6 dBc at 2.2 Vpp at tt and 3.0 V in the recorded ``make thd-points``, extracted, and the run at 2.4 Vpp stopped on a too small timestep (see the note on THD near clipping). The THD row reads 0.5 to 0.6 dB lower with the corrected grid, -96.6 to -94.2 dBc, extracted.
   * - T14
     - Supply rejection was measured from VDD alone. From VSS it read 57 to 63 dB at 1 kHz.
     - The psrr_vss bench moves VSS and VSSO together against the board's ground, with REF, the source and the load on the board. Raising it belongs to the redrawn input stage.
     - stretch row psrr_vss, 57.0 to 62.7 dB against 70 over the five corners, extracted, listed in signoff/pending.
   * - T15
     - Comments claimed that M12 gets M10's drain voltage, 58 deg or more at every corner, a 5.75 um fixed switch and 0.26% for XMREF.
     - The comments state that M12's drain sits about 1.2 V below READY and adds about 1.2% over the supply, the stage margin's worst figure of 50.8 deg at ff_cold, the fixed switch at 4 um and about 0.39% for XMREF.
     - ip/output_stage.spice and ip/bias.spice, read against the stage and bias benches.
   * - T16
     - A 1 ms ramp of VDD to 3.0 V at ff_hot drove 533 uA through M32 at 1.8 V with READY low, and READY on VDDD read high at VDD 0.3 to 0.6 V.
     - The followers are cut as in T4. READY's down shifter has a second complement on VDDD that holds its output low until the VDD-side input rises.
     - ready_partial_bias as in T4, and ready_below_threshold, READY high below 2.4 V in none of the five corners' runs, extracted.
   * - H1
     - Waking after a long sleep at ff_hot with VIN at REF, VA, held only by leakage, sits near a rail and the input stage runs open loop while the clamps hold the output. When they release, OUT follows VA and the main loop pulls it back only at 40 uA over 21 pF, so OUT jumps by about 1 V.
     - While HOLD is high, from READY's fall to about 0.2 us after it rises, the input stage's line gate ties VA to OUT, so VA follows the line through any sleep and the loop stays closed through Rf while the clamps hold the output devices, and XMSETTLE holds the first stage on its mirror diode, which keeps C_D at its working charge and the second stage off while the bias is off. A 3 pF capacitor on XM7's gate keeps the second stage's load from coming up ahead of the mirror. The plan's 1 us between READY and the gate's release let OUT drift 40 mV while the output stage woke with its input tied to its own output, so the release follows READY by 0.2 us (see the notes on the line's path in sleep, the first and second stages at the wake-up and the line gate's release).
     - wake_excursion, VA started at each rail by .ic at code 16, 47.7 to 57.1 mV, and wake_time_from_rail 1.41 to 2.04 us, wake_excursion_trimmed 40.5 to 51.1 mV and wake_time 1.70 to 2.03 us after a trim and a 100 us sleep with the clock stopped, every corner, schematic, output stage extracted.
   * - H5
     - In sleep the IREF pin sits at its source's floor, and on wake the diode node falls at about 6 V/us until NGATE and CASCODE recover, about 0.3 us, so the tails overshoot and READY releases the clamps in the overshoot.
     - An NMOS ties the pin to VSS in sleep while a PMOS switch opens the diode's gates from it and a pull-up turns every copy off, so the sink outside draws nothing. The switch closes the diode from the pin to the gates and carries only their charge, since in the reference's current path its body effect cut it off in a dip of VDD to 2.0 V at ss_cold and READY stayed high (see the note on the reference pin's switch). READY keeps its 1 us delay after the detector, and PD is a third input of the detector's gate. The wake bench's sink is the kit NMOS mirror of the other benches.
     - The model bench's fit of M32's current on a wake at code 16 gives a delay of 1.22 to 1.57 us and a time constant of 0.14 to 0.27 us after PD's fall, and pd_supply reads 0.0005 to 0.46 uA and pd_supply_tt 0.0025 uA, all schematic, output stage extracted, and the planted fault divider_without_switch fails pd_supply_tt at 3.34 uA. The dip bench at ss_cold restarts the search as before.
   * - H2
     - A replica bias of the followers' cascodes needs a gate above VDD, and one taken from nstack brings back the zero-current state. xn8's drain moved by 0.6 V with the supply.
     - No bias comes from nstack or pstack. The path was looked for first by split supply, and xn8 and xn7 are cascoded from nmirrorcas.
     - The planted fault cascode_gate_on_stack takes the stack-feed cascode gates from the stack and is caught by iq_calibrated_ready_dip (no current at ss_cold). The supply rows as in T2.
   * - H3
     - The trim budget had no term for the supply or for the wiring, and with 2% and 1% it reached 10.4% at 3 sigma.
     - The budget books 1.0% for the supply and 0.5% for the wiring.
     - The supply term reads 2.57 to 3.68% in the stage bench, over its share and listed in signoff/pending, while iq_calibrated_mismatch reads 388.4 to 412.7 uA over the five corners, extracted. The wiring term comes with the drawn core's current paths, later work.

The same work met further design failures, each in a note: the comparator's hold against its second stage, the followers while READY is low, READY chattering and READY without VDD, the supply after the trim and the supply moving after it, the timestep failures of the whole circuit's transients and the offset bench's operating point. Power-down met its own: the line's path through the closed line gate while the first stage floated, the first and second stages at the wake-up, the line gate's release, the reference pin's switch, the operating point in sleep and the wake-up's step.

Fourth round
------------

Cases Q1 to Q10 come from the fourth round of the MINAB plan review, which read the plan's sense path after the trim and its benches that reach their state against the circuit, after the sign-off of the rows where a chip sees them had become slow and brittle. Case Q11 comes from a run of the whole circuit at commit 5f1a4ec outside its benches' conditions. Figures marked extracted come from ``signoff run signoff/minab.toml`` in the clean-clone CI run named in the README, with the output stage extracted from its layout and the other blocks from their schematics, and figures of single benches from ``signoff sim`` as named. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by, present figure
   * - Q1
     - The swing deck at ff_cold with reltol 1e-3 and a 1 us step stopped on a too small timestep at 1.55 ms, where M32 passes its idle current, SENSE swings from rail to rail and the comparator flips. CI's deck avoided it only at reltol 1e-4 and 0.5 us, 491 s a corner.
     - every deck change risked a failed CI run
     - Once DONE is high, SENSEON opens a switch in M32S's drain and cuts the comparator's bias branch, tail and second stage, with its output held low. SENSE then rests at VDD and M32S carries nothing.
     - The top, thd and swing decks run at reltol 1e-3 with a 1 us largest step at every corner. The cal bench prints SENSE's level and the switch's current after DONE, SENSE at VDD and 0.3 pA (ss_cold) to 2.5 nA (ff_hot) at every corner, extracted.
   * - Q2
     - With C_D at a quarter the loop oscillated through the supply ramp from which the ac bench took its operating point, the ramp stopped at ff_cold and phase_margin gave no value there, so the planted fault was not caught.
     - a gate lost
     - The small-signal benches take their operating point from Newton at the resting equilibrium, with every block's nodes and latches started at their states (see the note on the Newton operating point).
     - In the CI run the fault fails phase_margin with a value at every corner, 44.6 deg at tt, 51.2 at ss_cold, 52.7 at ss_hot, 31.4 at ff_cold and 36.9 at ff_hot, extracted, and all five planted faults are caught.
   * - Q3
     - CI took 40.7 minutes on 8 cores against 30, with 13,350 s of simulation in the rows, the cal deck 5291 s of it over 55 runs and the swing deck 491 s a corner.
     - CI over its aim, power-down's benches would not fit
     - The signal decks run at reltol 1e-3 with a 1 us largest step once the sense path rests, the cal, dip, ramp and supply-move decks end a few microseconds after their latest DONE, and the small-signal benches take a Newton operating point in seconds. The decks that co-simulate the logic stay at the trtol of 1 that ngspice sets for them, since at 7 nine of the cal deck's 55 runs stopped (see the note on the truncation tolerance under the co-simulation).
     - The clean-clone CI run of commit 3d61ce9 took 24.2 minutes with 9,730 s of simulation in the rows, cal 4781 s over 55 runs and swing 1123 s, no deck above 250 s at one corner, recorded per bench in the README.
   * - Q4
     - .ci/run never printed signoff/pending, and signoff prints only the rows that it judges, so power_down, ci_time and iq_supply_change appeared in no CI log.
     - an open item unseen
     - .ci/run prints the open items of signoff/pending at its end, whatever the verdict.
     - the CI log's last lines.
   * - Q5
     - The psrr_vss bench converged only by ngspice's transient fallback, which signoff notes as a node that may float.
     - a figure on an undefined state
     - The same Newton start as the other small-signal benches, with VSS and VSSO moved as one.
     - psrr_vss with no fallback note, 57.0 to 62.7 dB over the five corners, extracted, listed in signoff/pending as the stretch row it is.
   * - Q6
     - A reading of M32 that takes the sense share off VSSO reads a true 400 uA as about 381 uA once M32S rests after DONE, if the drawn core returns M32S through VSSO.
     - a false failure or pass of iq_calibrated
     - M32S returns to VSS in the drawn core, so VSSO carries M32 alone, and every reading takes VSSO's current with nothing removed.
     - the cal, ramp, dip and supply-move benches read i(VSSO) for M32 as it stands.
   * - Q7
     - A first draft let a READY dip after DONE drop DONE, while a sleep relies on a frozen code kept through a dip, and would then need a 30 us search with the clock perhaps stopped.
     - blocks the wake-up rows
     - DONE falls on EN low alone, and a READY dip restarts only a search in progress, as the logic already did.
     - The logic bench checks a READY dip after DONE and EN low then high after DONE, 148 checks with no failure in the CI run. A copy of the logic whose dip also drops DONE failed two of them (Icarus, by hand). A whole-circuit run at tt with EN low at 38 us and high at 40 us dropped DONE at once and searched again to the same code 13 and 409.0 uA, DONE 29 us after EN, with SENSE back at rest (ngspice on the cal deck of signoff sim, extracted).
   * - Q8
     - A wake bench that starts asleep with VA at a rail by .ic has no trimmed code, and code 16 gives 360 to 383 uA over the corners, outside 368 to 432 uA, while one that trims first has VA defined when it sleeps.
     - blocks wake_time
     - The sleep bench trims the whole circuit, sleeps 100 us with the clock stopped and wakes, for the wake-up time with I_Q in its window and the kept code, and the wake bench starts the analog circuit at code 16 asleep with VA at each rail by .ic, for the excursion.
     - wake_time, pd_state and wake_excursion_trimmed on the sleep bench and wake_excursion and wake_time_from_rail on the wake bench, every corner, as in H1.
   * - Q9
     - The first draft counted M32S's 20 uA and the copy's 19.8 uA apart, though they are one branch, and cut only the comparator's tail and second stage.
     - misstated saving
     - The comparator's bias branch is cut too, and the saving is that of one branch and the comparator.
     - The supply bench reads 33.3 to 39.1 uA less with DONE high than with DONE low over the five corners (signoff sim, extracted), and supply_current reads 0.875 mA at tt, extracted, against 0.909 mA before.
   * - Q10
     - The cal bench at 100 fixed-seed mismatch samples at ss_cold stopped on a too small timestep in samples 23, 28, 42, 52 and 55, near 4.87 us with VDD at 2.92 V, READY not yet risen and ngspice naming node ref, and CI's ten samples passed only because their seeds did.
     - each change of the circuit risked a failed CI run, and a mismatch record lost samples
     - The five samples, rerun on the circuit of commit 9852be8 from their decks with every node saved, stopped at READY's detector: SUPPLYLOW fell at up to 16 V/us and READYNOR rose on nodes of 5 fF, or one step spanned that onset, while REF moved less than 0.1 uV. SUPPLYLOW and READYNOR have 0.15 pF each, READY rises about 1 us after the detector through a 1 uA IREF copy into 0.6 pF, and the supply hysteresis follows the delay (see the note on READY's detector at power-up). A second stop, at ff_cold in about one sample in a hundred near VDD 0.4 V, is the whole circuit waking inside one 0.5 us step. Four changes of the circuit and one of the bench moved it to other samples without removing it, so the 5 us supply ramps have corners 0.25 us apart up to 0.3 of their end (see the note on the supply's wake).
     - ``make mismatch`` at commit ef30bb2 ran all 100 samples at ss_cold and at ff_cold through, the five named ones among them, with calibrated I_Q of 385.2 to 426.4 uA (sigma 1.85%) and 388.1 to 431.0 uA (sigma 1.97%) on codes 8 to 17 and 10 to 20, recorded in doc/mismatch.rst. Rerun with the deck's end moved from 40 to 45 us, which changes its step sequence, all 100 samples ran the whole deck through at ff_cold on the same codes, and all 100 ran through READY's rise at ss_cold (ngspice on the decks of that record). The partial-bias, supply-move, cal and dip decks run at a 0.5 us largest step, and the clean-clone CI run of commit ef30bb2 passed all 29 items of its specification check, the stretch row psrr_vss missed as listed in signoff/pending, and caught the five planted faults, in 25.1 minutes.
   * - Q11
     - A VDD step within range during the search, a dip the detector misses, or a 5 us ramp without IREF at ff_hot.
     - wrong code with DONE high, or over 10 uA
     - None, stated as conditions of use.
     - no bench

The same work met further design failures, each in a note: the sense path running after the trim, the Newton operating point of the small-signal benches and of the ac bench with the sense path at rest, the truncation tolerance under the co-simulation, the unbiased supply current printed in mA, the swing run in clipping, and READY's detector at power-up, whose regenerative trip on 5 fF nodes stopped the supply-fall run at tt and cal runs at ff_cold once the sense path rested. That detector now has 0.15 pF on SUPPLYLOW and READYNOR and a rise of READY delayed by about 1 us through a bias current into a capacitor, with the supply hysteresis taken after the delay, and the supply-move, partial-bias, cal and dip decks run at a 0.5 us largest step. The supply's wake at ff_cold has its own note, and the 100-sample mismatch records are in doc/mismatch.rst.
