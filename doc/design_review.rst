Design review
=============

Cases R1 to R11 are those of the MINAB plan review, found by reading and hand calculation before any circuit was designed. Case S1 comes from a second reading of the plan. Each case below is a concrete operating point that the plan failed. The table keeps the case, its severity, the change that answers it and the run that covers it today. Figures come from ``signoff run signoff/minab.toml`` on the schematic (no layout is drawn yet) unless a block bench is named, and the runs named ``signoff sim`` were made once outside CI.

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
     - cal bench prints iq_n_ua and iq_p_ua. offset_sigma 0.25 mV sigma at typical.
   * - R6
     - Harmonics are divided by the loop gain at their own frequency, about 30 dB at 15 kHz at the slowest corner, so an output stage of -25 dBc gives only -55 dBc.
     - blocks thd
     - The output stage's own THD is held at -35 dBc or better at 1.6 Vpp and 3.0 V.
     - loop bench thd_dbc, -49.4 dBc at tt after the stage change, -48.3 to -49.9 dBc at the five corners before it. thd row worst -83.3 dBc at ss_hot.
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
     - whole CI run, 4.4 minutes on 8 cores, clean clone with an empty HOME.
   * - S1
     - With EN raised early and VDD ramping to 3.0 V over 1 ms at ss_cold, READY rises near 2.7 V and the search ends below 2.8 V, where the input and EA tails have lost headroom, so the frozen code is wrong once VDD settles.
     - blocks iq_calibrated in that order of power-up
     - EN may rise only once VDD has reached 3.0 V, which the port table states. READY stays a guard: if it falls before DONE the search restarts from the start code.
     - The project's own row iq_calibrated_slow_ramp (ramp bench, 1 ms ramp, EN raised after it, ss_cold) trims to 400.2 uA. An Icarus run of the logic alone, outside CI, showed the restart: READY falling in the middle of the search put the code back to 16 with DONE low, and the search then ran to its end. The early-EN case with a 1 ms ramp has not been simulated, since the port table rules it out.
