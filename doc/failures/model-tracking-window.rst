Tracking window of the model bench
==================================

The model bench ran 128 · 258 REF cycles after the temperature ramp for gain tracking, at one ramp every 128 cycles. Each ramp also holds the loop for eight cycles of its own, so 256 ramps need about 136 · 256 cycles, and the division had not yet run when the mode changes began. The bench's note then read a gain ratio of exactly 1.000 at both extremes, which is the reset value and no measurement.

The window is now (128 + 16) · 258 cycles. On the tt fit, in lock at 25 C, tracking then reads 1.013 against the calibration at the same temperature, and at 125 C it holds α at 0.145 at the running code.
