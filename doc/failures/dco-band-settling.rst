Oscillator bench: band-table codes read before they settled
===========================================================

What failed
  The band table stepped each coarse band from fine 0 to the top code and on to the next band,
  so every other step crossed the whole fine range. Each code waited 1.5 periods of its bound,
  between 4 and 6 ns, and read three bound periods. After a step across the fine range the next
  whole period is off by up to 3%, and the error falls about tenfold a period in header 1 and
  fivefold in header 7. At ss and 125 C that wait was about two periods, and the codes read
  right after such a step were up to 690 ppm fast in header 1 and 510 ppm in header 3 (sign-off
  of c25b3b0 against a settled rerun, schematic). At tt the upper headers waited five to seven
  periods, more than they needed.

Cause
  The wait was a time with a floor and a ceiling, not a number of periods sized to the step
  before it.

Fix
  Each header now runs the top code of every band from coarse 0 up, then fine 0 from coarse 15
  down, so only one step crosses the fine range and every other step is a coarse line or a
  fine step within one unary line. A code waits 2.5 periods at its bound after such a step and 3
  after the one wide step, and reads one whole period with edges placed by the cubic through the
  samples either side. The band-table figures moved by less than 0.1% at tt and ss (runs of
  commit a852c8e against the sign-off of c25b3b0).
