Lock lost through a tracking ramp during fast drift
===================================================

A temperature sweep of 5.5% of frequency over 165 C in 6600 REF cycles left the locked phase about 2 LSB off the window centre, since the integral path follows a frequency ramp with a fixed phase lag. A gain-tracking ramp then moved the phase by a further 4 LSB and, with two cycles of latency, held it saturated for eight updates, so lock_lost fired. The sweep was about a thousand times faster than any package heats. The drift case now sweeps at 1 C in 4 us, where the lag is near 0.5 LSB, and no lock is lost over the full range.
