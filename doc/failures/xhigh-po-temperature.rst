xhigh_po resistors: no temperature coefficient in simulation
=============================================================

ngspice builds the body of sky130_fd_pr__res_xhigh_po as a behavioural source, because its resistance depends on the voltage across it, and drops the model's tc1 and tc2 (-2.47e-3 and 2.7e-6 about 25 C at the typical sheet). The bias's vbp filter resistor xrf (0.35 by 30 um) read 221.06 kohm at -40 C and 221.03 kohm at 125 C at tt, where the model's coefficients give 259 and 172 kohm. The filter's corner therefore stayed near 31 kHz over temperature in every bench, and the dump node's reference xrl in the ring held its current constant where silicon's rises with temperature.

An expression on temper in the instance's length was tried first. numparam does not evaluate temper when it expands a subcircuit call, so ngspice stops with an error on the line.

Fix. Each xhigh_po instance takes its length from the deck's temperature, as 0.0592 um plus the drawn body length times 1 + tc1 (T - 25) + tc2 (T - 25)², with tc1 taken from the corner's sheet resistance as the model does. The temperature is the parameter larvet_celsius, which every bench deck sets from its header's .temp line (sim.deck, and the bias bench's decks at their own temperatures). A deck that leaves it out stops on an undefined parameter rather than running at the wrong value. The heads keep the model's own coefficients, which ngspice applies.

.. list-table:: Development decks, schematic, header 9, c 8, fine 64, the corner's trim code
   :header-rows: 1

   * - Case
     - xrf (kohm)
     - vbp filter corner (kHz)
   * - tt, -40 C
     - 259.0
     - 27.3
   * - tt, 25 C
     - 221.1
     - 31.7
   * - tt, 125 C
     - 172.4
     - 41.1
   * - ss, 1.71 V, -40 C
     -
     - 25.7
   * - ss, 1.71 V, 125 C
     -
     - 38.1
   * - ff, 1.89 V, -40 C
     -
     - 30.4

Before the fix the same decks read 29.5 kHz at ss and 125 C, 30.4 kHz at ss and -40 C and 35.3 kHz at ff and -40 C. The 50 us bias wait is now about 8 time constants at ss and -40 C, the slowest case.
