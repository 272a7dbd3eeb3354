Oscillator bench: a run that fails on its last step
===================================================

With windows of three cycles and the divider's clock input in place of the divider, the run of header 6 at tt stopped with "Timestep too small" at exactly its stop time of 355.726 ns, on a step of 1.2e-23 s, after it had written every sample of its last window. No code changes near that time, and no earlier band-table run had failed this way.

Cause. The step that ngspice shortens to land on the stop time left a remainder near the rounding error of the time itself (about 5e-23 s at 356 ns), and the step after it failed.

Fix. The last code's window runs 1 ns past its cycles, which moves the stop time off this run's coincidence. The cure is not general, so a run that fails this way still fails the bench, since an error in the log is never read as a pass.
