Header-step bench: period noise at a coarse time step
=====================================================

What failed
  To cut the bench's CPU, each header-step run and its settled run were stepped at a 25th of the end
  header's period, on the grounds that the time step's error in the frequency is the same in both runs and
  cancels. At ss, 1.71 V and -40 C (schematic, `signoff sim` of commit 06ad261) the step from 7 to 4 then
  read 0.0327% against its settled run, and the same run read anywhere from 0.0002% to 0.0550% when its
  window was moved by 10 ns or halved.

Cause
  The bias of the step error cancels, but its scatter does not. At 25 steps a period the simulated period
  of header 4 wanders by up to 0.1% from one cycle to the next, and at 25 steps of header 7 by about 0.05%.
  The settling figure reads the mean frequency over 40 ns from the first and last rising edges of the
  window, so a single cycle's error at either end moves it by several thousandths of a percent, which is
  as large as the change the figure must resolve. A least-squares fit of the edge times and edges placed
  by a cubic did not take the scatter out.

Fix
  Every run is stepped at a 50th of header 7's period again, as before the cut. A second try stepped the
  runs into a slower header at a 50th of that header's own period, with ten steps a period of the start
  header at least. At ss and 125 C (hand run of commit c6f43e6) the step from 7 to 1 then read 0.0378%
  against 0.0323% at header 7's step, because header 1 shows only six cycles in the 40 ns window. The
  bench's cut comes only from the charge run, whose held charge settles to 0.01 fC within 30 ns of a header
  change, so its dwells are 40 ns instead of 100 ns, and from the probe's step. With these, settle_pct read
  0.0317% at ss and 125 C (hand run of commit 78c7f33) against 0.0323%.
