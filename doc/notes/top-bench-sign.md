# Sign of the top bench's gain

The top bench first compared the peak-to-peak output with the input's, so a non-inverting or shifted output would have passed the function rows. The bench now fits OUT − REF against VIN − REF by least squares over the settled periods and judges the signed gain, adding the offset of the fit, as a share of the input amplitude, to the error. In the clean-clone CI run, with the output stage extracted and the other blocks on their schematics, tt gives a gain of -0.99999 and an error of 0.0012%.
