Header-step bench: a step read fast after the coarse span
==========================================================

What failed
  On the four-segment ring, the header-step bench at ss, 1.71 V and -40 C read settle_pct = 0.1763%
  against the 0.1% row, from the step from header 1 to header 15 (schematic, `signoff sim
  signoff/larvet.toml hdrstep --corner ss --at temp=-40` of commit 0789c5e). The other three steps read
  0.011 to 0.048%.

Cause
  The bench, not the ring. From 30 ns after the step to 80 ns before the window, the step runs left the
  time step to ngspice's truncation control at a trtol of 20 with no bound. After that span the ring ran at
  934.60 MHz, flat to 0.0003% from 450 to 540 ns, against 932.95 MHz in the settled run. The same deck
  kept at the step bound throughout (a 50th of header 15's period) read 932.99 MHz from 100 ns after the
  step on, 0.004% from the settled run at 0.5 us, and a run of header 15 from its operating point read
  932.95 MHz over 20 to 80 ns and 932.96 MHz over 1.4 to 1.5 us. These were development decks on the
  bench's own netlist and header. Some node that the coarse span leaves in the wrong state recovers only
  over a microsecond or more, and the node was not traced. The step to header 15, where no segment is
  dumped, shows it most.

Fix
  The step runs keep the step bound throughout, and vbp's excursion is still read over the 30 ns after the
  step, where it peaks. The same `signoff sim` run on commit c13cbb8 then read 0.0041% for the step from 1
  to 15 and 0.0479% for the worst, from 15 to 1, where the other three steps moved by under 0.001%. The
  bench took 512 CPU-seconds there against 396 with the coarse span, which was its last cut.
