Weak fine carry in header 1
===========================

On the model fitted at tt (25 and 125 C) every mode's smallest local fine step sits at the 63 to 64 carry, because the fitted bit 6 weighs less than bits 0 to 5 together. In header 2 and above the carry step is about 70% of the stored code's step, and α falls from 0.14 to 0.10 there. In header 1, which holds mode 0 at tt, the carry step is about a seventh of it, so α reads 0.022 at fine 63 and the loop has 0.31 MHz of bandwidth and 3.05 dB of peaking at that code. The bandwidth_min and peaking rows fail on this code alone.

Calibration cannot cover it, because it measures the step at the stored code and drift moves the code across the carry. The remedy is in the bank, whose bit 6 must carry its full binary weight in header 1 as well, and it is open. The fine bench's DNL row is read at header 4 only, so it does not see this carry.
