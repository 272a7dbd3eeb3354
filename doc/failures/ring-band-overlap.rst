Coarse bands of the slow header did not overlap
===============================================

In the first cut the fine range, read as a change of period, shrank as the coarse bank filled, while the coarse step stayed nearly constant. The effect was strongest in header 1, where vring is lowest and the XOR cells' P1 devices conduct over only part of the swing. In the dco bench at tt (schematic) header 1 fell from 134 ps of fine range at coarse 0 to 92 ps at coarse 15 against a coarse step of 80 to 106 ps, so its least overlap was -0.02 of the fine range, and header 2 reached only 0.23. The header seams had plenty of room (least 0.79), because header 1 to header 2 doubled the current.

The coarse cells were narrowed to 0.66 of their width (15 fine units a stage for c0) and the fine cells widened by 1.1, so that the coarse step is about a third of the fine range. The shorter coarse span would have opened the seam between headers 1 and 2, so the header segments were reweighted to 2, 3 and 6 units of 32 um, which puts codes 1 to 7 at 2, 3, 5, 6, 8, 9 and 11 units and keeps every seam well overlapped. The header segments and the bias mirror are low-Vt devices, for the reason given in the note on bias headroom.

.. list-table:: dco bench, schematic, after the change
   :header-rows: 1

   * - Corner
     - f_low (MHz)
     - f_high (MHz)
     - Least overlap
     - Largest fine step (%)
   * - tt
     - 289.7
     - 1340.5
     - 0.43 (header 1)
     - 0.092
   * - ss
     - 226.1
     - 1120.0
     - 0.60
     - 0.121

At ss the fine step exceeds its 0.1 % budget, and at ff the cold fine range collapses (see the note on the fine range at -40 C).

This note was last revised at commit 4952094, and its tables are of the bias of that time. The cascoded bias with the metal and local-interconnect resistor replaced it, and its figures are in the bias bench rows and doc/failures/bias-flat-current.rst.
