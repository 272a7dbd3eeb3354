Duty bench: restorer not settled in the window
==============================================

What failed
  The duty bench read 47.28% at tt from a window of 45 to 60 ns after the operating point, while
  the duty cycle was still rising by about 0.17 points across that window. A hand run of the same
  deck to 120 ns (tt, schematic, hdr 4, c 13, fine 58) settled at 47.56%, so the bench read the
  duty cycle about 0.28 points low, toward the 45% limit.

Cause
  The restorer's coupling capacitor charges through the 100 kohm feedback resistor with a time
  constant of about 16 ns. The deck started it with 0.25 V across it and the ring's start pulled
  that to 0.20 V, against a settled 0.337 V, so 45 ns of settling left some 6% of a 7-point
  initial error.

Fix
  Two probe runs of 7 ns from 0.25 V and 0.45 V read the drift of the capacitor's voltage, and the
  secant through them gives the start at which it does not drift (0.398 V on the restorer's input
  at tt). The duty run starts there and reads from 5 to 12.5 ns. It fails when the duty of its
  second half differs from its first by more than 0.05 points. In `signoff sim` runs of commit
  df94e70 it reads 47.56% at tt, 48.56% at ss and 47.79% at ff, against 47.28%, 48.1% and 47.7%
  before, with drifts of 0.010 points or less.
