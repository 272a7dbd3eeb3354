Fine benches over their CPU share
=================================

What failed
  The whole sign-off of commit 41d2039 ran past CI's 120 minutes after the fine_ends bench was
  added. Its 14 decks a corner gave every code 8 ns of settling and its header's whole window
  (45 ns in header 1, 15 ns from header 4 up), about 600,000 time steps at tt, 540,000 at ss and
  840,000 at ff. A step of the bias, ring and output buffer costs 10 to 15 ms of one core, so
  the bench took well over an hour of CPU a corner. The fine bench's single deck took about
  40,000 steps.

Cause
  Three things set what a code costs.

  * The time step is 1/50 of the header's fastest band. Three times that step in header 1 at
    tt and 125 C moved the code periods by 250 to 500 ppm, unevenly, so the local steps moved
    by up to 0.11 LSB, and it saved only 30% of the CPU. The step is kept.
  * After a code change the next whole period is off by up to 0.3%, and the error falls about
    fifteenfold a period. A reading that starts four periods after the change is good to a few
    ppm, while 0.02 LSB of a carry is about 18 ppm of the period.
  * A straight line between two samples puts an edge about 0.1 ps off, 25 to 50 ppm of a
    period of 2 to 4 ns. Header 1's windows were long enough to average this out.

Fix
  Each code now waits four periods and reads three, each at a bound on that code's period: the
  oscillator bench's code window, which holds at every corner and temperature, over how much
  faster the corner runs (1.0 and 1.15 at ss, 1.4 and 1.6 at tt, 2.2 and 2.1 at ff, for -40 and
  125 C). A code slower than its bound, or with fewer than three rising edges in its window,
  fails the bench. A first try of 2.4 at ff failed so in header 7 at 125 C, 0.07% below its
  bound. Edges are placed by the cubic through the two samples either side of the crossing,
  which cuts the edge error about tenfold. The dropped first copy keeps its 8 ns and its
  header's whole window, because vring is still settling from the operating point.

  This cuts the time steps 2.4 times at tt, 1.8 times at ss and 3.3 times at ff for fine_ends,
  and about 2 times for fine. Header 1 at ss gains least, because its old window was already
  about seven periods there.

  The old windows were not settled either. In header 1 at ss and -40 C (schematic, runs of
  commit 062f579) the old windows read 0.170 LSB, the new ones 0.153 LSB, and a run with 40 ns
  of settling and 20 ns windows 0.145 LSB. At 125 C the old and new windows read 0.184 and
  0.177 LSB. The step from 15 to 16, which switches five lines, moved most, from 0.170 LSB
  short with the old windows to 0.134 with the new and 0.136 settled.

Still open
  The cut does not meet the 6 CPU-minutes a corner that the sign-off's budget leaves fine_ends,
  nor the 3 a run for fine. About seven periods a code is the least that this reading allows,
  and 22 codes a deck at 80 to 160 steps a period cost some 150 to 350 CPU-seconds a deck.
