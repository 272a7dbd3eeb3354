Noise: kick shifts lost in the time grid
========================================

The first noise bench read the ring's impulse sensitivity at 50 steps a cycle of the code's own frequency, with edge times interpolated linearly and kicks of 4 to 6 fC. At tt the edge delays between kicks wandered by up to 1 ps from one edge to the next, as much as a kick's whole shift, and the kicks of 6 fC and −12 fC disagreed by 27% rms at 734 MHz and by 29% at 400 MHz, where one kick read −4.4 ps in one run and −1.9 ps in the other. The run without kicks also put the 400 MHz code at 400.2 MHz, against 414.9 MHz at 100 steps a cycle.

Cause. Linear interpolation of a crossing at 25 to 50 ps a step leaves an error near 1 ps that changes whenever the kicks move the waveform against the time grid. At 50 steps a cycle the trapezoidal integration itself is not converged on this heavily loaded ring, so each run's phase drifts by its own amount.

Fix. Edge times come from a cubic through the four samples around each crossing, which reads a sine at 50 samples a cycle within 1 fs, and the kick runs take 100 steps a cycle. Between kicks the delays then stay within about 30 fs, and a ring kick settles within 1.5 cycles. The kicks of the second size are kept at the fast code as a check.

Second order. At 100 steps a cycle the readings were clean, yet at ff kicks of +6 fC and −12 fC still disagreed by 43% rms, and by 27% at +3 and −6 fC. The runs showed settled delays within 30 fs, so the difference is in the circuit's response: where the sensitivity changes sign (osc near 0.8 of its cycle, r1 near 0.45) a kick of +6 fC moved the edges by −3.9 ps and one of −12 fC by +1.4 ps, where a linear response would give +7.8 ps. Both pairs fit a shift linear plus quadratic in the charge, and cancelling the quadratic term gave the same sensitivity from either pair within a few percent, so the bench now runs both sizes at both codes and combines them.
