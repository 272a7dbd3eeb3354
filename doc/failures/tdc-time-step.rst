TDC bench: the time step limits the threshold accuracy
======================================================

What failed
  A step limit of 40 ps in place of 10 ps moved the TDC thresholds at tt by up to 7.5 ps and
  raised the DNL from 0.040 to 0.191 LSB, for about the same CPU, so the bench's CPU could not be
  cut through its time step.

Cause
  The vernier sweep reads each flop's threshold to 1.5 ps, but the tap edges are placed against
  the clock only as well as the integration places them. In a four-cycle deck at tt, the 10 ps
  step put the taps up to 3.0 ps off against the clock, compared with a 2 ps step, and 20 ps put
  them 7.2 ps off. A 40 ps limit with trtol=1 came within 1.3 ps, but took 20% more Newton
  iterations than the 10 ps step.

  A shorter cycle does not help either. With the cycle cut from 2.5 to 2.0 ns at tt and start and
  stop high for 850 ps, the run took 18% fewer time points, but two thresholds moved by one 1.5 ps
  step and the DNL rose to 0.069 LSB (0.164 at ff with a 1.7 ns cycle, against 0.110), most likely because a flop near its
  threshold has less time to resolve before stop falls.

Fix
  The bench keeps its 10 ps step and its 2.5 ns cycle. Its DNL figure carries about 0.1 LSB of the
  integration's error.
