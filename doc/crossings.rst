Crossings
=========

Each block's shortest bench was run once outside CI with ``make crossings``, which runs ``signoff run signoff/crossings.toml`` on the schematics of the blocks (the output stage included, although it is drawn). Its four corners are the crossings that the specification's ranges allow.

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

All 18 rows were met in the run after the READY clamps were weakened, which ended SIGNOFF PASS. The table gives the worst figure of each row, the corner where it fell, and the range over the four corners.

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
     - 7.7746
     - mA
     - ff_hot_low
     - 7.7746 to 15.238
   * - Current sourced at OUT 2.5 V below the supply's top
     - at least 3.53
     - 7.0968
     - mA
     - ss_cold_high
     - 7.0968 to 7.8004
   * - Least current of the device whose amplifier has lost its input range
     - at least 20
     - 36.773
     - uA
     - ss_passive_bcs
     - 36.773 to 66.658
   * - Quiescent current at code 0, above the window so the trim can reach it
     - at least 432
     - 529.8
     - uA
     - ss_passive_bcs
     - 529.8 to 631.89
   * - Quiescent current at code 31, below the window so the trim can reach it
     - at most 368
     - 273.12
     - uA
     - ff_passive_wcs
     - 225.2 to 273.12
   * - Phase margin of the output-stage loops, worst of idle and 3.5 mA either way
     - at least 45
     - 59.109
     - deg
     - ss_passive_bcs
     - 59.109 to 79.182
   * - VDD at which READY rises, below the bottom of the supply range
     - at least 2.4, at most 2.95
     - 2.4836
     - V
     - ff_hot_low
     - 2.4836 to 2.8294
   * - Comparison current against IREF, set about half a trim step low
     - at least 98, at most 100
     - 99.124
     - %
     - ss_cold_high
     - 99.054 to 99.124
   * - READY with the IREF pin open
     - at most 0.1
     - 5.0527e-07
     - V
     - ff_passive_wcs
     - 3.9386e-12 to 5.0527e-07
   * - Delay to resolve 0.1 uA at SENSE, rising
     - at most 2
     - 0.39153
     - us
     - ff_passive_wcs
     - 0.37373 to 0.39153
   * - Delay to resolve 0.1 uA at SENSE, falling
     - at most 2
     - 0.72274
     - us
     - ff_passive_wcs
     - 0.57882 to 0.72274
   * - Up shifter delay, rising
     - at most 20
     - 2.673
     - ns
     - ss_passive_bcs
     - 1.618 to 2.673
   * - Up shifter delay, falling
     - at most 20
     - 6.921
     - ns
     - ff_hot_low
     - 5.49 to 6.921
   * - Down shifter delay, rising
     - at most 20
     - 0.9865
     - ns
     - ss_cold_high
     - 0.5693 to 0.9865
   * - Down shifter delay, falling
     - at most 20
     - 0.534
     - ns
     - ss_passive_bcs
     - 0.381 to 0.534
