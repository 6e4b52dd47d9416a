# Current law of the model

The first model law was a power of the array scale, I_Q = I_16·(K_16/K)^n, fitted to the code sweep of the output stage. In the model bench at tt (`signoff sim`, output stage extracted) it missed the swept currents by up to 5.3%, two codes' worth, because the product of I_Q and K rises by about 8% from the ends of the range to its middle. The law now carries a curvature term, I_Q = I_16·(K_16/K)^n·exp(b·ln²(K_16/K)), fitted by least squares on the logarithm. In the CI run of commit 493848b (extracted) it meets every swept code within 0.43 to 0.61% over the five corners, about a quarter of one code's step, and the model bench prints that error at each corner.
