Oscillator bench: a time step too small inside a run
====================================================

In the clean-clone sign-off of commit c25b3b0, the band-table run of header 5 at ff stopped with "Timestep too small" at 121.9 ns, on a step of 9.4e-24 s, with the code drivers' branches named as the trouble. No driver moves between 113.5 and 130.4 ns, so no source edge was near. The same run had passed in every sign-off before, with settles of 6 ns in place of the shorter ones that code now gets, and the model bench's runs of KLU failed the same way at tt (failure note on KLU in the ring decks).

Cause. Not traced. The failures fall where the ring runs fastest and nothing switches, so the step control, not the circuit, is the suspect. Moving the breakpoints moves the failure, which made the last-step failure of the oscillator bench go away.

Fix. A run that ends on a time step too small runs once more at 0.9 of its step and of its largest step, which only makes the run more accurate. A second failure fails the bench, and the retry is printed in the bench's log. Every bench that runs its decks through the oscillator bench's pool (dco, model, loop, fine, bias and noise) takes the same retry.

The sign-off voids a run whose bench prints an ngspice error, even after a rerun reached its end, so a bench that needs the retry still gets no value in the sign-off (failure note on the fine ends' time step at ff). The retry keeps the bench's own figures for a `signoff sim` run, and a deck that needed it in a sign-off is stepped so that it does not.
