Shorter reads in the model's oscillator runs
============================================

To cut the model bench's CPU, the fine-only steps of every oscillator run were given the band table's settling of the time (4 to 6 ns a code instead of 6), and at ff each window was also cut to hold about five cycles (by 1.45 at -40 C and 1.4 at 125 C). The loop figures were then worked out again from the waveforms of the c25b3b0 sign-off, read at the shorter times, so that only the reading changed. At tt bw_max_mhz moved from 2.336 to 2.218 and dco_check_error_pct from 0.000 to 0.002. At ss overshoot_ratio moved from 1.900 to 1.177 and bw_min_mhz from 1.912 to 1.845. At ff relock_settled_us moved from 4.22 to 7.32 and peaking_cross_db from 4.48 to 5.16.

Cause. A fine step after 4 ns still reads 10 to 60 ppm away from its settled value at headers 3 to 7, and a window's reading moves by about 10 ppm with the edges it happens to hold. The carry steps are small differences of line weights, so errors of that size move the local gain by a few percent. The calibrated kp and ki are whole codes, and the relock and overshoot figures follow one trajectory through the quantised loop, so a few ppm in a fitted weight can move these figures by far more than 2%.

The same holds for a header fitted from fewer points. With headers 3 to 7 at ff fitted from their coarse points and mid-scale fine, the controller's band search, which starts in header 4 at coarse 8 and mid-scale fine, read a period some ppm from the full fit's, and overshoot_ratio moved from 1.814 to 1.395 and bw_min_mhz from 1.809 to 1.762.

Fix. Every header that the loop figures run at any code but the ends of its span ((0, 0) and (15, 127), which the band searches' span checks read) keeps its runs, code for code, at both temperatures, and the controller's start header is one of them. Only the other headers are cut (5 to 7 at tt and ff, 1 at ss), to their coarse points and slowest code with 1.5 periods of settling and three-period windows (the band table's before its own cut), and the plant refuses them any other code, so that a figure that reaches one has the header measured in full and is worked out again. Worked out from the c25b3b0 waveforms this way, every figure at tt, ss and ff equals the sign-off's.
