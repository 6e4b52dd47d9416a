# Unbiased supply current read as a figure without its unit

With the sense path at rest after DONE, the noref bench reads 0.002783 mA at ss_cold and 0.002714 mA at ss_hot, and the sign-off then gave the row ready_clamp_supply no value at either corner, since a figure that far below its 0.1 mA limit seems to it to lack its unit's prefix (`signoff sim signoff/minab.toml noref`, output stage extracted, the same 0.002783 mA at ss_cold with the deck as it stood and with trtol 7). tt read 0.003335 mA, ff_cold 0.004081 mA and ff_hot 0.004025 mA, and passed.

The deck prints the VDD current times 1e3, so the figure is in mA as its name says. The noref bench lists vdd_ma in as_printed, and the row then reads 0.00278 mA at ss_cold, met.
