# Planted fault on C_D

The circuit fault that moves a figure of the model was first a C_D of half its value, two of its four plates left out. The loop's phase margin then stayed at 60.4° at ff_cold and 63.6° at tt against a limit of 50° (`signoff sim` of the ac bench on a patched copy, output stage extracted), so no row caught it, and the model followed the smaller C_D as it should. The planted fault now leaves three of the four plates out. The loop then crosses over at 5.1 MHz with 29.6° of margin at ff_cold (same run), and phase_margin fails, as the fault check of the CI run of commit 493848b confirms.

While the ac bench took its operating point from a supply ramp, the fault's loop oscillated through the ramp at ff_cold, the ramp stopped on a too small timestep and phase_margin gave no value there. From Newton's operating point the fault reads 44.6° at tt, 51.2° at ss_cold, 52.8° at ss_hot, 31.4° at ff_cold and 36.9° at ff_hot (`signoff sim` on a patched copy at commit de0fd63, output stage extracted).
