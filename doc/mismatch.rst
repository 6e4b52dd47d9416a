Mismatch
========

The cal bench was run once outside CI at 100 fixed-seed mismatch samples at ss_cold and at ff_cold with ``make mismatch``, which runs ``signoff sim signoff/minab.toml cal`` with ``--samples 100`` at each corner into build/mismatch. The circuit was commit ef30bb2, with the output stage extracted from its layout and the other blocks from their schematics. Sample N carries seed N, as in CI, whose ten samples a corner are the first ten of these. The bench raises EN during a 5 µs supply ramp, reads the calibrated current of the worse output device from 38 to 40 µs, and reads the pre-trim current at code 16 from 22 to 20 µs before DONE.

The two corners ran side by side, each with the command of ``make mismatch`` and ``-j 4``, so eight samples at a time on the project's 8-core machine, in 40 minutes. Every sample ran through at both corners, in 76 to 103 s each at ss_cold and 79 to 110 s at ff_cold.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold
     - ff_cold
   * - Samples run through
     - 100 of 100
     - 100 of 100
   * - Calibrated I_Q, mean (µA)
     - 403.6
     - 404.8
   * - Calibrated I_Q, sigma (µA)
     - 7.45
     - 7.97
   * - Calibrated I_Q, sigma over mean (%)
     - 1.85
     - 1.97
   * - Least calibrated I_Q (µA)
     - 385.2 (sample 43)
     - 388.1 (sample 37)
   * - Greatest calibrated I_Q (µA)
     - 426.4 (sample 49)
     - 431.0 (sample 49)
   * - Pre-trim I_Q, mean (µA)
     - 368.4
     - 392.9
   * - Pre-trim spread, sigma over mean (%)
     - 5.46
     - 5.67
   * - Pre-trim I_Q, least to greatest (µA)
     - 326.6 to 421.6
     - 346.8 to 449.7
   * - Codes
     - 8 to 17
     - 10 to 20
   * - Calibration time from EN (µs)
     - 33.0
     - 31.0

Every sample lies inside the specification's 368 to 432 µA. Sample 49 holds the greatest current at both corners and at ff_cold lies 1.0 µA inside the upper limit, after a search that ended on code 12, so it is the sample to watch when the trim changes. The codes leave at least eight spare at each end of the 0 to 31 range.

.. list-table:: Samples on each code
   :header-rows: 1

   * - Code
     - 8
     - 9
     - 10
     - 11
     - 12
     - 13
     - 14
     - 15
     - 16
     - 17
     - 18
     - 19
     - 20
   * - ss_cold
     - 3
     - 8
     - 6
     - 13
     - 22
     - 18
     - 15
     - 4
     - 7
     - 4
     - 0
     - 0
     - 0
   * - ff_cold
     - 0
     - 0
     - 3
     - 7
     - 6
     - 6
     - 19
     - 19
     - 23
     - 5
     - 4
     - 5
     - 3

The means, sigmas, extremes and code counts were computed from the ``iq_ua`` and ``iq_pretrim_ua`` lines of each sample's post.log and the ``code`` line of its run.log. Sigma over mean of the pre-trim current is also the figure that ``signoff sim`` prints as iq_pretrim_mismatch.
