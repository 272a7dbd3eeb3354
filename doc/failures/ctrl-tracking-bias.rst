Biased gain-tracking ramps
==========================

The first gain tracker forced fine to the rounded integral plus one for six cycles and fitted the slope to the codes two to seven updates after the step. In a sampled loop at mode 8 it read G/Δ about 12% high, and the ratio it applied missed the true one by up to 0.3 of it after 32 ramps. Two faults added up. Rounding dropped the integral's fraction, which stays nearly constant in lock, so the step was 1 plus a fixed error of up to half a code. The fit also began one code late, so its last point fell after fine had returned and flattened the slope.

The ramp now holds the integral and keeps the sigma-delta modulator running on the integral plus one code, so the mean step is exactly one code, and the fit takes the six codes from the first update after the step. The same sampled loop reads the ratio within 3 to 6% after 32 ramps.
