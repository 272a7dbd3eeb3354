Fine step against ring power
============================

A fine step of 0.06 to 0.1 % of the frequency asks the smallest XOR cell to change the load of the ring by less than a thousandth. The kit's smallest cells change a node by about 1 fF, so the three ring nodes together must carry more than 1 pF, and a ring sized for 0.5 mW of ring and header power at 800 MHz could not step that finely. The ring was scaled up instead (inverters of 56 um and 28 um, a fine unit cell with a 3.36 um P1), which keeps the step near its target and makes the ring and header draw milliamperes. The analog power limit of 22 mW still leaves room, and the power bench reports the figure.
