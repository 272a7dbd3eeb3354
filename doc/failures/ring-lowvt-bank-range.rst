Ring: low-Vt inverters dilute the banks and part the header spans
=================================================================

The top band at ss with 0.5 V across the header needs a ring that runs near 1300 MHz at vring = 1.21 V at -40 C, which only a low-Vt PMOS gives. The kit's low-Vt PMOS is at least 0.35 um long, so a stage of a standard-Vt PMOS of 56/0.15 um, a low-Vt PMOS of 52/0.35 um and a low-Vt NMOS of 36/0.15 um carries about twice the release's gate area, and the header must deliver 1.25 times the current (segments of 52, 84 and 216 um) to keep the top band.

Two things broke. The banks' relative range fell, because the inverters add fixed capacitance to every ring node: at hdr 4, c 15, tt the fine range went from 9.30 to 8.08%, which puts the dco bench's minimum of 8.26% near 7.2%, below the 8% that the fine bank must give. And the header spans parted, because the low-Vt ring's frequency follows the header current more closely than the release's ring did. At tt, hdr 1 at c 0, fine 127 runs 418 MHz and hdr 2 at c 15, fine 0 runs 469 MHz, and hdr 3 at c 0, fine 127 runs 865 MHz against 957 MHz for hdr 4 at c 15, fine 0, so neither pair overlaps (development decks with the band bench's load, schematic).

Fix. Not carried. The ring keeps its standard-Vt inverters. A low-Vt ring needs the fine bank's units scaled with the inverters' capacitance, and header codes whose adjacent currents differ by at most about 1.4 times, which three segments cannot give over the span from the lowest band at ff to the top band at ss (see the lowest band's first attempt).
