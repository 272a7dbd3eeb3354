TDC bench: a probe far above the cycle before reads a lower threshold
======================================================================

What failed
  The first version of the predicted search ran the brackets still open in the last rounds on
  their own, so q15 was probed at 210.0, 208.5 and 205.5 ps in three runs of one cycle each,
  straight after the operating point. All three read 1, and q15's bracket at tt closed at 204.0
  to 205.5 ps, against 210.0 to 211.5 ps in the sign-off of 9b92954. The LSB read 27.00 ps and
  the DNL 0.222 LSB, against 27.40 ps and 0.040 (`signoff sim` of the tdc bench at tt,
  schematic).

Cause
  q15 was read at 204.75, 207.75, 210.75 and 213.75 ps after one cycle at another delay (hand
  runs of the bench's deck at tt, schematic, with device bypass). After a cycle at 100, 183 or
  196 ps, it switched between 210.75 and 213.75 ps. After one at 0 or 50 ps, it switched
  between 207.75 and 210.75 ps, and after one at −100 or −228 ps, or with no cycle before it,
  it read 1 at 204.75 ps already. Only the cycle just before counts: a cycle at
  −228 ps followed by one at 183 ps gives the same decisions as the cycle at 183 ps alone.
  The threshold therefore depends on how far below the cycle before lies, most likely through
  the number of flops that change state between the two cycles and the load that their slaves
  put on the clock lines as they switch. In the bisection of the bench before, every probe
  but the first of a run followed one about an LSB below it, so one or two flops changed state.

Fix
  Every probe follows a cycle at most two LSB below it. Where the probe before is farther
  away, or where a run opens above the lowest flop's bracket, a lead cycle one LSB below goes
  first, and its decisions are not read. The first probe of a run in the lowest flop's
  bracket follows the operating point, as in the bisection. At tt the bench then reads
  27.40 ps, 0.069 LSB and 6.00 ps from 60 cycles, two of them leads. The brackets of q1 and q5
  lie one 1.5 ps step lower than in the bisection, and q5's step, which device bypass alone
  also makes, raises the DNL from 0.040 LSB.
