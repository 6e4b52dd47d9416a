# THD measurement grid

The model's THD curve sat at -132.8 dBc at every amplitude below clipping, and the thd deck's records had a floor near -115 dBc. meas/thd.py resamples a record onto a uniform grid over whole periods before it projects onto the harmonics. It sized that grid from the count of samples in the window, one point a period more than the record's own spacing, so the grid slid across the samples and its interpolation error read as harmonics. The print precision of the model's record (`%e`, six digits) alone gives a floor of -168 dBc.

The grid now counts intervals, so a uniform record's grid falls on its samples, and the model prints its record at 17 digits. The model's floor then lies near -295 dBc (`make model-thd`, model). The thd row reads 0.5 to 0.6 dB lower at every corner in the clean-clone CI run of commit 3e41d4d (output stage extracted) than with the old grid. A test reads a -200 dBc harmonic from a 17-digit record within 0.5 dB, which the old grid read as -132.8 dBc.
