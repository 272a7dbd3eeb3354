Sizing the NMOS-pass bank
=========================

The bank unit is a three-transistor XOR whose NMOS pass device (mpass) hangs the inner node on the ring node when its line is high. Its lines are driven from vdd, so no state draws on vring or on a ring node, and every group is the unit scaled in width, fingers and junctions. The fine step is then linear (0.02 to 0.05 LSB of error at the 31, 63 and 95 carries at tt, header 4, coarse 8, in development runs on the schematic), and the sizing came down to two budgets that pull against each other inside one header: a fine step of at most 0.1 % of f at coarse 0 and a fine range of at least 8 % at coarse 15. Because the fine bank adds the same period at every coarse code, their ratio caps the period span of the coarse bank near 1.5.

Development runs at tt (schematic, header 4, floorplan wire loads) on the way:

.. list-table::
   :header-rows: 1

   * - Unit mpass (um)
     - Units a coarse line
     - Fine range at coarse 0 (%)
     - Fine range at coarse 15 (%)
     - Result
   * - 1.0 by 0.15, standard Vt
     - 30
     - 14.2
     - 9.3
     - step 0.112 % at coarse 0, too coarse
   * - 0.8 by 0.15, standard Vt
     - 33
     - 12.5
     - 8.2
     - both at their limits, and idle load held the top band at 1.78 GHz
   * - 0.42 by 0.3, low Vt
     - 27
     - 13.5
     - 9.4
     - idle load far lower (top band 2.13 GHz) but the step 0.106 %
   * - 0.42 by 0.18, low Vt
     - 30
     - 10.8
     - 7.7
     - range at coarse 15 too small
   * - 0.42 by 0.22, low Vt
     - 30
     - 11.9
     - 8.3
     - kept

A minimum-width, slightly long, low-Vt pass device gives the most switched channel for the least junction on the ring node, and the low threshold lets the inner node follow the ring node higher at ss and -40 C.

The range then set the header. With segments of 16, 24 and 48 fingers the lowest band at ff and -40 C was 392 MHz against 320 MHz, while the top band at ss and -40 C had only 6 % of margin over 1.24 GHz. The segments are now 10, 17 and 42 fingers of 4 um, which widens the ratio from the lowest to the highest header code from 5.5 to 6.9 and keeps adjacent codes within about 1.7 of each other. In development runs that gave 297 MHz at ff and -40 C (header 1, coarse 15, fine 127) and 1282 MHz at ss, 1.71 V and -40 C (header 7, coarse 0, fine 0).
