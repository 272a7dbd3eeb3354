TDC bench: a flop's threshold depends on the cycle before
=========================================================

What failed
  Two ways of cutting the vernier sweep's CPU moved the thresholds. The 32 delays that bound the
  16 flops' thresholds at tt to 1.5 ps were run again in falling order, so that a flop near its
  threshold had read 1 in the cycle before, and every delay just below a threshold then read 1 as
  well, so every threshold moved down by 1.5 ps or more (hand runs of the bench's deck at tt,
  schematic). Shortening each cycle's low half instead, so that the next stop edge came 800 ps
  after start and stop fell, plus any further lead of the next start edge, saved 24% of the time
  points but moved the threshold of q5 by one 1.5 ps step, and the DNL at tt read 0.069 LSB
  against 0.040 (`signoff sim` of the tdc bench at tt, schematic). LSB and offset did not move.

Cause
  The state that a flop holds from the previous cycle takes part in its next decision. The slave
  and the master keepers start each sample from the previous code, and what is left of the
  previous cycle's falling edges shifts the master's trip by a fraction of a picosecond, which is
  enough to move a bracket whose edge lies that close to the threshold. In the loop the TDC samples
  once per reference cycle, far longer than the bench's 2.5 ns, so a longer rest is the nearer one.

Fix
  Every run of the sweep keeps its delays in rising order, starts from the operating point and
  keeps the 2.5 ns cycle, as the bench always has. The CPU is cut only where no decision changes.
  The runs share one ngspice session, the first sweep covers the thresholds seen at the corner
  and one grid point beyond (widened two points at a time where its ends do not saturate), and
  each run stops at its last read. At tt the bench then reads 27.40 ps, 0.040 LSB and 6.00 ps as
  before, from 23098 time points against 26051.
  The bench later gained a sweep in falling order beside this one, in which every run opens with a
  lead cycle one LSB above its first probe, because the loop reads the code in both orders (TDC
  flop: the master's keepers held the previous decision).
