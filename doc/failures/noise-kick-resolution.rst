Noise: kick shifts lost in the time grid
========================================

The first noise bench read the ring's impulse sensitivity at 50 steps a cycle of the code's own frequency, with edge times interpolated linearly and kicks of 4 to 6 fC. At tt the edge delays between kicks wandered by up to 1 ps from one edge to the next, as much as a kick's whole shift, and the kicks of 6 fC and −12 fC disagreed by 27% rms at 734 MHz and by 29% at 400 MHz, where one kick read −4.4 ps in one run and −1.9 ps in the other. The run without kicks also put the 400 MHz code at 400.2 MHz, against 414.9 MHz at 100 steps a cycle.

Cause. Linear interpolation of a crossing at 25 to 50 ps a step leaves an error near 1 ps that changes whenever the kicks move the waveform against the time grid. At 50 steps a cycle the trapezoidal integration itself is not converged on this heavily loaded ring, so each run's phase drifts by its own amount.

Fix. Edge times come from a cubic through the four samples around each crossing, which reads a sine at 50 samples a cycle within 1 fs, and the kick runs take 100 steps a cycle. Between kicks the delays then stay within about 30 fs, and a ring kick settles within 1.5 cycles. The kicks of the second size are kept at the fast code as a check.
