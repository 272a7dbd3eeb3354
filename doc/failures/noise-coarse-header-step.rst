Noise bench code choice across a header step
============================================

With its runs one at a time (NOISE_PARALLEL=1), the noise bench read the coarse ends of both chosen headers in one stepped run. At ss on the four-segment ring the run stepped from header 10 to header 3 and read (3, 0, 64) 5 ns later, while the ring was still falling from about 980 MHz to 490 MHz over the 30 ns window. The code chosen for 400 MHz ran at 366.7 MHz instead of the 392 MHz expected, so the kicks, spaced for the expected period, left fewer than two settled edges after one of them and the bench failed (``signoff sim signoff/larvet.toml noise --corner ss`` on commit c58c6e5).

The coarse ends of each header are now read in a run of their own, which starts from that header's operating point. Two runs side by side had split them that way before by chance.
