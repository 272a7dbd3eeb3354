Ring: operating point of the low-Vt NMOS ring at ss and -40 C
=============================================================

With low-Vt NMOS (28/0.15 um) in the ring and the release's standard-Vt PMOS, the band bench at ss, 1.71 V and -40 C failed at its lowest code (hdr 1, c 15, fine 127) with a time step too small 13 ns into the run. The same code in a development deck showed why: the initial operating point had vring at -1.11 V and the dump node's level-shift gate gl at -328 V, a solution with no physical meaning, from which the transient ran away within 0.8 ns. The top code, and both codes at ss and 125 C and at 1.89 V, ran normally. The release's ring, with standard-Vt NMOS, finds a normal operating point at every case.

Fix. That ring was dropped for the reasons in the top band's first attempt. The ring with a low-Vt PMOS beside the standard-Vt one, which draws more current at a lower vring, ran every band case at ss and at ff and 125 C, and the bias bench at tt, ss and ff. A ring that changes the inverters' thresholds must be run through the band bench at ss and -40 C before any other, because only its operating point shows this.
