Crossings
=========

Each block's shortest bench was run once outside CI with ``signoff run signoff/crossings.toml -j 2``, the command of ``make crossings`` held to two jobs, on the schematics of the blocks (the output stage included, although it is drawn). Its four corners are the crossings that the specification's ranges allow.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD (V)
     - Temperature (C)
     - Passives
     - VDDD (V)
   * - ss_cold_high
     - ss
     - 3.6
     - -40
     - wcs
     - 1.08
   * - ff_hot_low
     - ff
     - 3.0
     - 125
     - bcs
     - 1.32
   * - ss_passive_bcs
     - ss
     - 3.0
     - -40
     - bcs
     - 1.08
   * - ff_passive_wcs
     - ff
     - 3.6
     - 125
     - wcs
     - 1.32

The run recorded here was made on commit 4af3188, whose blocks are those of 6c20808 and whose bias bench finds its operating points by Newton, and took 3 min 23 s on two cores. It ended SIGNOFF PASS with all 18 rows met, and its verdict line read ``SIGNOFF PASS crossings: 2 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals, faults``. The table gives the worst figure of each row, the corner where it fell, and the range over the four corners, all on the schematics.

.. list-table::
   :header-rows: 1
   :widths: 40 14 12 8 14 12

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Range
   * - Input stage open-loop gain
     - at least 70
     - 103.57
     - dB
     - ff_hot_low
     - 103.57 to 107.91
   * - Input stage unity-gain frequency, at most 3 MHz so the application loop stays below the output-stage poles
     - at most 3000000
     - 2.465e+06
     - Hz
     - ss_passive_bcs
     - 1.4289e+06 to 2.465e+06
   * - Input-referred noise of the input stage at 10 kHz
     - at most 25
     - 21.305
     - nV/rtHz
     - ff_hot_low
     - 14.416 to 21.305
   * - Current sunk at OUT 0.5 V
     - at least 3.53
     - 7.6516
     - mA
     - ff_hot_low
     - 7.6516 to 14.867
   * - Current sourced at OUT 2.5 V below the supply's top
     - at least 3.53
     - 7.099
     - mA
     - ss_cold_high
     - 7.099 to 7.7567
   * - Least current of the device whose amplifier has lost its input range
     - at least 20
     - 37.391
     - uA
     - ss_passive_bcs
     - 37.391 to 58.01
   * - Quiescent current at code 0, above the window so the trim can reach it
     - at least 432
     - 558.91
     - uA
     - ss_passive_bcs
     - 558.91 to 596.86
   * - Quiescent current at code 31, below the window so the trim can reach it
     - at most 368
     - 254.62
     - uA
     - ff_passive_wcs
     - 244.45 to 254.62
   * - Phase margin of the output-stage loops, worst of idle and 3.5 mA either way
     - at least 45
     - 55.424
     - deg
     - ss_passive_bcs
     - 55.424 to 77.39
   * - VDD at which READY rises, below the bottom of the supply range
     - at least 2.4, at most 2.95
     - 2.497
     - V
     - ff_hot_low
     - 2.497 to 2.8472
   * - Comparison current against IREF, set about half a trim step low
     - at least 98, at most 100
     - 99.124
     - %
     - ss_cold_high
     - 99.054 to 99.124
   * - READY with the IREF pin open
     - at most 0.1
     - 1.288e-07
     - V
     - ff_passive_wcs
     - 1.9795e-12 to 1.288e-07
   * - Delay to resolve 0.1 uA at SENSE, rising
     - at most 2
     - 0.41409
     - us
     - ff_passive_wcs
     - 0.38973 to 0.41409
   * - Delay to resolve 0.1 uA at SENSE, falling
     - at most 2
     - 0.80922
     - us
     - ff_passive_wcs
     - 0.65444 to 0.80922
   * - Up shifter delay, rising
     - at most 20
     - 2.672
     - ns
     - ss_passive_bcs
     - 1.618 to 2.672
   * - Up shifter delay, falling
     - at most 20
     - 6.921
     - ns
     - ff_hot_low
     - 5.489 to 6.921
   * - Down shifter delay, rising
     - at most 20
     - 1.1962
     - ns
     - ss_cold_high
     - 0.6334 to 1.1962
   * - Down shifter delay, falling
     - at most 20
     - 0.538
     - ns
     - ss_passive_bcs
     - 0.39 to 0.538

signoff noted that the loop bench's operating point converged only by ngspice's transient fallback, at ss_cold_high alone, so a node of that run may float or be unsettled. The bias bench, whose operating points converged by Newton at every corner, gave no such note.
