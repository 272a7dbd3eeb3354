Oscillator runs with KLU: a step too small in the code drivers
=============================================================

With ``.options klu`` added, the model bench's run of header 1 at 125 C (tt corner, from the run of commit a64f190) stopped with "Timestep too small" at 17.47 ns, on a step of 3.2e-23 s at the branch of the fu6 driver. No code changes within the first 51 ns of that run, and the same deck with ngspice's default solver runs to its end.

Cause. Not traced further. The code drivers are PWL sources behind 300 Ω, and the failure sat on one of their branches while every driver was still flat.

Fix. The oscillator runs keep the default sparse solver. A run that fails this way still fails its bench.
