Loop: the agreement step missed its phase
=========================================

A loop bench run at tt that was set for a step of −6 LSB (−163 ps) inside the TDC window started at −620 ps instead, which saturates the TDC and hides a gain error.

Cause. The probe that finds the first DIV edge had been merged with the run that reads the ring's rail, so it started with vring at its static level, while the step run started with vring at the running rail. The first DIV edge after the release lands wherever about 4000 ring cycles since reset put the phase, so the small difference before the release moved it by 457 ps.

Fix. The rail is read by its own 2-cycle run again, and the probe starts from it exactly as the settling and step runs do, so the three decks are the same up to the release.
