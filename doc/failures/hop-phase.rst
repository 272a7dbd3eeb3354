Hop bench: the shortest period depends on the hop's phase
=========================================================

What failed
  To cut the hop bench's CPU, the run was to settle 20 ns from its operating point instead of 30 ns, so
  the first hop came 10 ns earlier. At tt (schematic, `signoff sim` of the working tree on commit 8c29f98)
  the fine codes were the same (93 up and 34 down), but period_ratio_up read 0.99762 against 0.99326 and
  period_ratio_down 0.99619 against 0.99877, so shortest_period_ratio moved by 0.003.

Cause
  The ring's drift between 20 and 30 ns is about 100 ppm, far too little for this. The code change lands
  at another point of the ring's cycle, and the period that it cuts short depends on where in the cycle the
  lines switch. Each run samples a single phase of each hop, so the figure is one draw from a spread of at
  least 0.004 at tt.

Fix
  The hops keep their times (42 and 104 ns at every corner), so the figure is the same draw as before. Only
  the reading after the second hop is shortened from 20 to 10 ns, because the shortest period comes within
  three periods of a hop, and the band ends are read over 10 ns, which chose the same fine codes at tt.

Still open
  The worst case over the hop's phase is not measured. Sweeping the phase would take one run for each
  phase point.
