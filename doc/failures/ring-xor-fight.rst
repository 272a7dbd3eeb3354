XOR load fights the ring node
=============================

The first bank used the cell of the reference design (Digitally controlled oscillator design with a variable capacitance XOR gate, section 2), with the gates of P2 and N1 on the ring node x and P1's gate on the line. With its line low, that cell passes x to its inner node through P1 while N1 pulls the same node to ground, so every cell whose bit is 0 loads x with a conductance. Once the banks had been scaled up for the fine step, their P1 devices were several times wider than the ring's inverters, and the conductance grew with vring. In the dco bench at tt (schematic) headers 3 and 4 started from coarse 0 with 0.10 V and 0.03 V of swing on osc, and in the bias bench at tt the ring stopped at 125 C. Narrowing N1 removed the fight but also most of the load change.

The cell is now turned round. N1's gate is on the line and P2's gate on x, so no cell has a DC path from a ring node, and the line, not the ring, carries the small current of N1 (minimum width, 8 um long). A low line turns P1 on and hangs the inner node on x, so the load is larger with the line low, and the line drivers are single inverters on vring (a port bit of 1 pulls its line low). P1 is eight times as wide as P2, which keeps the gate load on x small in the idle state and makes the load change larger than the idle load.

That cell drew about 3 uA a cell from vring through its line driver, a current set per cell and not per unit, so the fine step was not linear. It has been replaced by an NMOS-pass unit whose lines are driven from vdd (see the note on sizing the NMOS-pass bank).
