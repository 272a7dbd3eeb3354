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

The unit's switched load falls as vring rises, because the pass device stops following x near the top of a high swing. Over the whole band table the fine range therefore runs from 14.2 % (header 1, coarse 0, a step of 0.112 %) to 7.61 % (header 7, coarse 15) in the dco bench at tt (schematic). Header 4 stays inside the budget (11.9 % and 8.25 %), but the budget of 0.06 to 0.1 % a step and at least 8 % of range is not met at the two ends of the table. It is open. Narrowing the coarse span far enough would break the overlap of the header spans.

The first fine bench took each bit's weight alone from fine 0 and summed them. The ring's period does not add exactly over its stages (the bits 0 to 4 alone summed to 22.41 ps while code 31 measured 22.72 ps at tt), so that method read 0.39 LSB at the 31 to 32 carry while the measured carry step was 0.96 LSB. The bench now fits the bank's per-unit model, with each group's own error and a smooth bend of the period, to fine 0, every bit alone and the 15, 31, 63 and 95 carries measured directly, and reports the worse of the fitted steps and the measured carries.

.. list-table:: signoff sim runs of the kept ring, schematic
   :header-rows: 1

   * - Run
     - Figures
   * - dco, tt
     - f_low 283.8 MHz, f_high 1883.7 MHz, overlap 0.779, monotonic 1, polarity 1, fine step up to 0.112 %, fine range down to 7.61 %
   * - dco, ff
     - f_low 296.9 MHz, f_high 2208.2 MHz, overlap 0.780, monotonic 1, polarity 1, fine step up to 0.117 %, fine range down to 7.96 %
   * - dco, ss
     - f_low 299.9 MHz, f_high 1645.1 MHz, overlap 0.778, monotonic 1, polarity 1, fine step up to 0.112 %, fine range down to 7.44 %
   * - fine, tt
     - DNL 0.095 LSB, step 0.076 %, range 9.61 %, polarity 1, monotonic 1, coarse step 2.45 to 2.53 %
   * - fine, ss
     - DNL 0.129 LSB, step 0.073 %, range 9.28 %, polarity 1, monotonic 1
   * - fine, ss at -40 C
     - DNL 0.135 LSB, step 0.074 %, range 9.36 %, polarity 1, monotonic 1
   * - fine, ff
     - DNL 0.128 LSB, step 0.080 %, range 10.14 %, polarity 1, monotonic 1
   * - ring, ss (larvet_ring.toml)
     - f_top 1645.5 MHz

This note was last revised at commit 17231c1, and its tables are of the bias of that time. The cascoded bias with the metal and local-interconnect resistor replaced it, and its figures are in the bias bench rows and doc/failures/bias-flat-current.rst.
