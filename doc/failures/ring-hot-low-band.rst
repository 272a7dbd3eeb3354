Lowest band at ff and 125 C
===========================

With the NMOS-pass bank the ring's frequency follows the header current more closely than with the first cell, and the bias raises that current by about 45 % from -40 to 125 C. At fixed codes the ring therefore runs much faster hot than cold at ff, 1.89 V (development runs, schematic):

.. list-table::
   :header-rows: 1

   * - Code (hdr, c, fine)
     - -40 C (MHz)
     - 125 C (MHz)
   * - 4, 8, 64
     - 1216.8
     - 1651.2
   * - 1, 0, 0
     - 495.1
     - 822.4
   * - 2, 15, 127
     - 448.8
     - 734.0
   * - 1, 15, 127
     - 303.7
     - 490.5

These runs were made on a netlist with a slightly shorter pass device (0.25 um) than the one kept, whose lowest band at ff and -40 C reads 297 MHz. The lowest band at ff and 125 C, about 490 MHz, misses the 320 MHz that the range budget asks of the fastest point, although the locked ff corner (-40 C) meets it. A smaller lowest header segment cannot close the gap, because the seam between headers 1 and 2 already carries the largest ratio that the spans' overlap allows. The remedy is in the bias's temperature slope, which was set for the first cell's falling frequency, and the bias bench's spread figure must be read again with this ring. It is open.

This note was last revised at commit aad69d0, and its tables are of the bias of that time. The cascoded bias with the metal and local-interconnect resistor replaced it, and its figures are in the bias bench rows and doc/failures/bias-flat-current.rst.
