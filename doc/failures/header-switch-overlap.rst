Header: dump switch opened after the vring switch had closed
============================================================

The first steering driver took the dump switch's gate from an inverter on the vring switch's gate, with weak pull-ups so that each gate rose slowly. At ss and -40 C that inverter trips near 1 V, while the vring switch, whose source sits at about 1.45 V with its body at vdd, is already off once its gate passes about 0.55 V. In a step from header 7 to 1 the deselected sources were left without a drain for about 10 ns, their drains rose to vdd and vbp took a spike of 16 mV.

Fix. The dump gate is driven from the header bit through its own two inverters, apart from the vring gate. Both switch gates fall fast and rise slowly, so the new path of a segment is on within a few nanoseconds while the old one takes tens of nanoseconds to open, and the order no longer depends on a logic threshold. The spike is gone, and the largest excursion of vbp at the same point is the settled step of about 0.6 mV.
