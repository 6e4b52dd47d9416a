# The model's gm

The model bench took the input stage's gm as its gain at 100 kHz times 2π·f·C_D, with C_D counted from the plates. The model's unity-gain frequency is gm over 2π·C_D, so C_D cancelled, and the model gave the same unity-gain frequency with C_D at half or twice its value. model_ugf could not see an error in C_D, and the model's slew, the tail current over C_D, was compared with nothing.

The input bench now holds the pair's output node at its operating point through a large capacitor and reads gm as the pair's current into it, in which C_D takes no part. With that gm and the plates' C_D the model stays within 1.65% of the transistors' unity-gain frequency at every corner (clean-clone CI run of commit 3e41d4d, output stage extracted), so no further capacitance entered the law. The capacitance that the stage integrates on at 100 kHz is 0.6% above the plates' at every corner (`signoff sim` of the model bench, output stage extracted). The closed loop also takes 1 V input steps on the transistors and on the model, and model_slew compares their slew rates, 4.41 to 6.16% apart with the model the faster in the same CI run.
