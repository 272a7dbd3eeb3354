Beta multiplier headroom at the slow and cold crossing
======================================================

The first beta multiplier stacked a long NMOS diode (1 um by 8 um) under a narrow standard-Vt PMOS mirror (0.42 um by 0.5 um), which needed about 1.4 V and 1.5 V of gate drive, so both sat near triode at 1.8 V. With slow devices at 1.71 V and -40 C there was no room left, and the start-up leg could not switch off, because n1 never rose far enough to pull its sense node down. In the bias bench at ss (its -40 C point, schematic) vbp sat at 0.66 V, the header delivered 18 uA and the ring barely swung.

A standard-Vt PMOS of 0.5 um length needs 1.5 V of gate drive at ss and -40 C at the header's current density, against 1.03 V for the low-Vt device (operating points of one device at 14 uA/um with the kit's ss models, schematic). The mirror and the header segments are now sky130_fd_pr__pfet_01v8_lvt of the same length, the NMOS pair is 8 um by 2 um (and four times that) at about 0.15 V of overdrive, and the start-up sense device is low-Vt, so that n1 near 0.8 V still turns the leg off. The resistor stays a res_high_po, 2.6 um long, whose positive temperature coefficient offsets the rise of the loop current and keeps the fixed-code frequency flat.

.. list-table:: Bias bench, schematic, code hdr 4, c 8, fine 64
   :header-rows: 1

   * - Corner
     - Header current (uA)
     - startup_ok
     - f at -40, 25, 125 C (MHz)
     - Spread (%)
   * - tt, 1.8 V
     - 1978 to 2916
     - 1
     - 688.6, 712.0, 688.7
     - 3.3
   * - ss, 1.71 V
     - 1551 to 2305
     - 1
     - 539.5, 571.0, 563.9
     - 5.5
   * - ff, 1.89 V
     - 2593 to 3715
     - 1
     - 936.8, 917.0, 844.2
     - 7.9
   * - ff models, 1.71 V
     - 2240 to 3065
     - 1
     - 847.6, 819.0, 743.7
     - 9.2

This note was last revised at commit 4952094, and its tables are of the bias of that time. The cascoded bias with the metal and local-interconnect resistor replaced it, and its figures are in the bias bench rows and doc/failures/bias-flat-current.rst.
