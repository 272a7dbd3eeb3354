Lowest band at ff with a flat bias current
==========================================

The first blend of the bias resistor was chosen for a header current that falls slightly from -40 to 125 C, about two parts metal 1 to one part local interconnect. At c 8, fine 64 the ring's frequency then held within 1.05 (tt) to 1.10 (ff) from -40 to 125 C at headers 1, 4 and 7, against 1.25 to 1.82 with the first bias. The process spread of the current was no longer offset by the corners' temperatures, though. The ss corner runs at 125 C and ff at -40 C, and the first bias's current rose 1.57 times with temperature, so it was highest where the transistors were slowest. With a flat current the fixed-code frequency at ff, 1.89 V is about 2.5 times that at ss, 1.71 V, and the lowest code (hdr 1, c 15, fine 127) ran at 598 MHz at ff and -40 C, against the 400 MHz that range_low allows (development runs of bias, ring and output buffer, schematic).

Lowering the whole current to bring the lowest band down starves header 1 at ss. With the current cut to 0.66 of that bias, header 1 at c 8 ran 1.73 times faster at 125 C than at -40 C. Loading the ring more, with 15 or 20 units a stage on every coarse line instead of 10, brought the lowest code at ff down to 464 and 379 MHz but gave header 1 a spread of 1.64 and 1.80 at ss, because a heavily loaded ring at a low vring follows its threshold voltages.

The resistor is now about 0.6 parts metal 1 to one part local interconnect, about +1600 ppm/C in all, with a current that rises about 20% from -40 to 125 C and a level at which the lowest code at ff, -40 C runs near 344 MHz. The middle and upper headers stay within 1.03 to 1.15, and header 1 spreads 1.14 (ff) to 1.46 (tt). The rest needs a ring that is only lightly starved at its lowest header, or the two-bit trim of the bias resistor set at cold start, so that the sheet spread no longer has to be covered by the band table. Both are open (signoff/pending, bias_spread).
