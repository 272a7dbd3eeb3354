Header: gate charge thrown onto vbp by switching segments in their drains
==========================================================================

The first header turned a segment off by opening a PMOS switch in its drain. The source's drain then rose to vdd, its channel went from triode with current to triode without, and its gate charge moved onto vbp. The hdrstep bench at ss and −40 C, with the banks loaded, measured 43 fC for a step from header 7 to 1 (read as the charge into a source holding vbp). Behind the 1.7 pF and about 440 kohm of that bias filter, vbp rose by 25 mV and recovered with a time constant near 0.8 us. The frequency was 5.4% off its settled value 0.5 us after the step from 7 to 1, and 2.4% off after the step from 1 to 7, against a limit of 0.1%.

Fix. Each segment's current is now steered between vring and a dump node, so a deselected source carries on conducting into a drain held at a voltage close to the one it had. The level of the dump node is the subject of header-dump-level.rst. The bias filter was enlarged to about 10 pF on vbp at the same time.
