Header: dump node held at vring still moved 20 fC at ss and 125 C
==================================================================

With steering in place, the dump node was first held near vring by a low-Vt level shift and a follower of 192 um sized for the level shift's current density. At ss and 125 C the header sources sit deep in triode at every header, and their gate charge follows the drain at about 9 fC per unit (32 um) per volt. In a step from header 7 to 1, vring falls from 1.45 V to 1.05 V, and the dump node, 0.19 V above vring, took the nine dumped units' drains down by 0.18 V with it. The bench measured 20 fC and a frequency 0.19% off its settled value 0.5 us after the step. At ss and −40 C the same design moved only 2.5 fC, because the sources there are nearer saturation.

Fix. The charge is smallest when the dumped segments' drains stay where they were at the top header, so the follower was narrowed until its higher current density holds the dump node near the top header's rail with most segments dumped. Widths of 192, 80 and 56 um gave −20, −10 and 0.4 fC at ss and 125 C, and 56 um gives under 1 fC for that step at every corner. The residue comes from the two units that stay on vring, whose drains do move with vring.
