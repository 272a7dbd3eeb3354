Header-step bench: too few cycles in the settled window when cold
=================================================================

What failed
  The clean-clone sign-off run of commit 3e0f068 stopped the hdrstep bench at ss, 1.71 V and
  -40 C with "only 4 rising edges after 0 s, so there is no frequency to read". No figure of
  header_settling_cold was printed.

Cause
  The settled-frequency runs read the ring from 20 to 50 ns. Header 1 with every coarse and
  fine line loaded runs at 162.5 MHz there (a period of 6.15 ns), so the 30 ns window held four
  rising edges, one fewer than the frequency measure needs.

Fix
  The settled runs stop at 80 ns and read from 20 to 80 ns, nine cycles of the slowest case.
  A `signoff sim` run at ss, -40 C then read 0.0223% against the 0.1% row, worst for 7 to 1.
