Loop: the step run at ss ends before it settles
===============================================

After the model's fine fit was mended (model-fine-carry.rst), the loop bench at ss stored mode 8 at hdr 3, coarse 7, fine 62 with Kp 279 and Ki 313. On transistors the run of 60 REF cycles started in lock at -212 ps did not pass the correction check. The error rose at about 26 ps a cycle to +195 ps, because the ring ran about 0.13% slow at fine 62, and the integral path then brought it down to about +90 ps by the end of the run, with the fine code at 60 and 61. The mean of \|error\| over the last 20 cycles was 109 ps, against the 106 ps that half the first error allows, so locked read 0 and no static phase error was printed. At tt the same offset was about 0.17% (fine 65 stored, 63 held), and the pull-in's frequency estimate took most of it out in the first cycles.

Cause, as far as it is known. The pull-in reads the frequency error from the first two unsaturated codes. At ss the error moved 0.73 of an LSB a cycle, and both codes read the same, so no correction was made and the PI filter alone had to remove 0.13%. The offset itself is between the model's fit and the loop deck. The fit reproduces the oscillator decks it was fitted to within 0.007% at its check code. Development runs of one oscillator deck at ss, 125 C and hdr 3, coarse 7, fine 62 read 799.4 to 799.6 MHz with the divider in reset, the same with the divider running at N = 16 and the TDC on its output, and 0.026% faster with the oscillator decks' shorter time step, so neither the divider, the TDC nor the time step accounts for the loop deck's 0.13%.

Open. The next steps are to run the fit's points in the loop deck itself (the controller's code lines through their bridges and the same solver options), and to take the pull-in's estimate over more than two codes where they read the same.
