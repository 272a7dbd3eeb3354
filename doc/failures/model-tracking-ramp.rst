Tracking ramp from the live fine code
=====================================

The first tracking ramps in the sampled model forced fine to the last code that the filter had put out, plus one. That code still carries the proportional term Kp·e of the cycle before the ramp, and e is correlated with where the phase sits against the TDC threshold, so the offset during the ramp was not one code on average. Over 256 ramps on a locked loop with 0.6 ps of noise a cycle, G/Δ read 17% low at a true 0.8 and 5 to 8% high at 0.33, outside the ±5% that tracking is given.

The ramp now starts from the integral's code with the proportional path removed, as the architecture states, and the same runs read within +1 to +5%. The unit test of the tracker holds this case (tests/test_sampled.py).
