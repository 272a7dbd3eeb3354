Fine bank reversal seen by the model
====================================

The model bench's first runs on the present ring fitted fine bit weights that grow faster than binary. At tt and 25 C the weights of header 4 were 0.24, 0.64, 1.77, 5.2, 12.4, 26.4 and 54.7 ps for bits 0 to 6, so the step across the 31 to 32 carry was 0.46% of the frequency against about 0.02% for the bits below it, and at header 1 the three lowest bits moved the period the wrong way. The calibration could not time a 14 LSB crossing in modes 4 and 6, a fine code in the drift range read G/Δ = −0.213 at tt, and at ss a carry gave α = 1.25, an unstable loop. The bench leaves the bandwidth figures out in these cases and prints the reason.

These are the bank cell's idle currents of the review's case T1, which the ring's new unit cell removes. The figures are to be taken again on that ring.
