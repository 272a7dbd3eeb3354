Fine range collapses at -40 C
=============================

A bank bit of 1 pulls its line to 0 V, and the XOR cell's P1 then hangs the inner node s on the ring node. P1 is a standard-Vt PMOS with its gate at 0 V, so s can follow the ring node down only to about the PMOS threshold. At -40 C that threshold is high enough that s swings only between about 0.7 V and 1.0 V while vring is near 1.1 V in header 1, and the loaded state then adds less capacitance than the idle state, in which P2's gate sees a channel. In the dco bench at ff (-40 C, schematic) the fine range of header 1 fell from 1.1 % at coarse 0 to -1.8 % at coarse 15, so monotonic and polarity_ok read 0, the overlap had no value and f_low was 433.5 MHz. A development run of the same codes at tt and -40 C showed the same reversal (fine 0 to 127 at coarse 15 of header 1 went from 307.5 MHz to 314.5 MHz), so temperature, not process, is the cause. At 125 C the same cell gives too much range instead (fine step 0.121 % in the dco bench at ss).

A low-Vt P1 (sky130_fd_pr__pfet_01v8_lvt, 0.35 um long, 0.43 of the width) lets s swing down to about 0.3 V at ff and -40 C. In development runs of six codes (schematic) header 1 at coarse 0 then spans 18 % of fine range at ff and -40 C and 24 % at tt and 125 C. The standard-Vt cell gave 1.1 % at ff and -40 C (dco bench) and 7.3 % at tt and 25 C (dco bench). The cell also loads the ring less when idle, so header 1 at coarse 0 runs at 720 MHz at ff and -40 C instead of 466 MHz. The banks therefore need resizing around the new cell (by estimate, fine cells near half their width and coarse cells near 0.6 of it) and the ring a fixed load or a smaller slowest header to keep f_low under 400 MHz at ff. That resizing is not done yet.

The PMOS-pass cell has since been replaced by an NMOS-pass unit whose lines are driven from vdd (see the note on sizing the NMOS-pass bank).
