Beta multiplier headroom at the slow and cold crossing
======================================================

The beta multiplier stacks a long NMOS diode (1 um by 8 um) under a narrow PMOS mirror (0.42 um by 0.5 um). At tt the two need about 1.4 V and 1.5 V of gate drive, so both already sit near triode at 1.8 V. With slow devices, 1.71 V and -40 C there is no room left. The start-up leg cannot switch off, because n1 never rises far enough to pull its sense node down, and it holds p1 and n1 together. In the bias bench at ss (its -40 C point), vbp sits at 0.66 V, the header delivers 18 uA and the ring barely swings, so the bench stops before f_spread_pct. At tt (schematic, code hdr 4, c 8, fine 64) the same bench reads 3580 to 3666 uA of header current, startup_ok = 1 and a spread of 14.2 % from -40 to 125 C. At ff it reads 20.1 %.

The fix is wider, shorter bias devices that need less gate drive, with the header widths scaled so that vbp keeps the header current it has now. That moves the band table, so the dco bench must be run again after it.
