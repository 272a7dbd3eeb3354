Fine ends at ff: a time step too small, and a retry that the sign-off voids
==========================================================================

In the clean-clone sign-off of commit 6c3cf96, the fine_ends run of header 6 at ff and 125 C stopped with "Timestep too small" at 65.7 ns, on a step of 1.3e-23 s, with the fu6 driver's branch named as the trouble. That driver does not move until 94.7 ns. The pool ran the deck again at 0.9 of its step, as the failure note on the oscillator bench's time step describes, and the rerun reached its end, so the bench printed every figure (worst DNL 0.186 LSB cold and 0.114 LSB hot, both at header 1). The sign-off still gave fine_dnl_cold and fine_dnl_hot no value at ff, because the bench had printed the ngspice error, and any ngspice error voids a run.

Cause. As in the oscillator bench's note, not traced: the failure falls where nothing switches, and a slightly finer step moves it away. The step of the ends runs at ff came from the bound on each run's fastest code after the fine runs' step was cut (1.02e-11 s for header 6 hot), and the ends runs at ff had not been run at that step before the sign-off.

Fix. The ends runs at ff take 0.9 of the step that their bound gives from the start (FINER_STEP in the fine bench). The bound that checks each run's fastest code is not moved. In a `signoff sim` run of the fine_ends bench at ff, all 14 runs reached their ends without a retry in 536 CPU-seconds, with a worst DNL of 0.187 LSB cold and 0.114 LSB hot (header 1), against 0.186 and 0.114 from the retried sign-off run. The retry stays in the pool, so a run that still fails prints its error, and the sign-off voids it, as it should.
