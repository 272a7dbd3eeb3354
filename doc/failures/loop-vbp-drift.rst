Loop: frequency drift from the header's start-up charge on vbp
===============================================================

The first closed loop with every block as transistors (loop bench at tt, 220 reference cycles) pulled the 1 ns error into 200 ps within 35 cycles but then held an error near −130 ps for about 100 cycles and never raised locked. The fine code that held 800 MHz climbed from 61, where the tuning search had measured 799.6 MHz, to 67 by the end of the run, so the ring slowed by about 0.45% over 4 us while the loop chased it.

Cause. The operating point was taken with the ring stopped (osc held at 0), so vring sat near vdd and the header devices were in triode with no current. When the ring started, vring fell by about 0.6 V and the header's gate charge moved onto vbp, which sits behind the bias filter with a time constant of about 1.6 us. The header current, and with it the ring frequency, then recovered over several microseconds.

Fix. The loop bench first runs the deck for 50 ns to read the ring's running rail, and starts the operating point of the probe and of the settling and step runs with vring held there (.ic), so the header starts in the state that it keeps. The bench prints the start value (vring_start_v) and the drift of vbp over the run (vbp_drift_mv). The same charge is thrown at every header change in operation, which is the second review's case S4 and stays open.
