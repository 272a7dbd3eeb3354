Fine bench: a coarser step puts noise on header 1
==================================================

What failed
  The fine_ends runs take their time step from the header's bound in the oscillator bench, which
  covers coarse 0 at every temperature, so at ss the step is 2 to 3 times finer than 50 steps a
  cycle of the codes that the runs hold (coarse 8). A step set instead from 50 steps a cycle at
  12% above each run's fastest code (2.7 times coarser in header 1 at ss and -40 C, 2.2 times at
  125 C) read a DNL of 0.302 LSB at -40 C against 0.153 in the sign-off of c25b3b0, and 0.196
  against 0.177 at 125 C (schematic, hand runs of headers 1 at ss on commit a852c8e's settling
  and windows).

Cause
  Header 1's periods at that step move by up to 200 ppm from one cycle to the next where they
  should settle smoothly. In that run the code periods moved by -383 to +110 ppm against the
  sign-off's, unevenly, and the carries by up to 0.09 LSB. A DNL near 1000 ppm of the period a
  unit cannot take this.

Fix
  The ends' step is now 1.5 times the header bound's step, but never coarser than 50 steps a
  cycle at 12% above the run's fastest code. At 1.5 times, header 1 at ss read 0.165 LSB at
  -40 C and 0.187 at 125 C, within 0.012 LSB of the sign-off, and its code periods moved by -51
  to +54 ppm. The band run (header 4, coarse 8) keeps the header bound's step, because 1.5 times
  moved its DNL at tt from 0.018 to 0.032 LSB, while at ss and ff it moved by 0.004 LSB at most.
