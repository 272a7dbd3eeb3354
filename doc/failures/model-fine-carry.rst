Weak fine carry in header 1
===========================

On the model fitted at tt (25 and 125 C) every mode's smallest local fine step sat at the 63 to 64 carry, because the fitted bit 6 weighed less than bits 0 to 5 together. In header 1, which holds mode 0 at tt, the carry came out negative (-1.5 times the mean step), so the bandwidth rows refused mode 0 as a loop of the wrong sign.

Cause. The ring does not have this carry. A run of header 1 at coarse 7 (tt, schematic, stepped as the model bench steps it) reads a 63 to 64 step of 0.97 of the mean step. Two faults of the fit made it. First, the model bench's run of each header began at fine 0, and vring was still settling from the operating point through that code's window, so fine 0 read about 0.5 of a step fast (0.07 of a step with 30 ns of settling instead of 6 ns). Every bit was read against that code, so each bit gained the same error, and the carry lost six times it. Second, the period bends with the bank's load, and bits read alone from fine 0 take the bend into their weights, which the fine bench's own fit already allows for.

Fix. Each header's run leads with a copy of its first code, read and dropped, as the fine bench's runs do. The runs add fine 63 and 127, and the fit gains a term in the square of the fine code. Fine 95 at header 4 is left out of the fit and printed as its check (dco_check_error_pct).
