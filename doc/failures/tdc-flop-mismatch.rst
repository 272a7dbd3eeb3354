Flop mismatch exceeds the DNL limit
===================================

The master of each flop is built from minimum devices (0.42 um), and its switching delay moves by several picoseconds from one mismatch sample to the next, so a code width can change by 10 to 17 ps between samples. Three mismatch samples at tt read a DNL of 0.96, 0.82 and 0.50 LSB against the 0.5 LSB limit, while the plain corners read 0.066 to 0.226 LSB (tdc bench, schematic).

Doubling the master's devices brought the code widths of two mismatch samples to within about 5 ps of each other, but it moved the skew between flops on rising and falling taps to about 20 ps the other way and raised the LSB to 33.5 ps (development runs of the tdc bench at tt, schematic). The stage's p to n ratio cannot take out that much skew without slowing the line, so the fix is still open. It needs the larger master together with a new balance of the pass gate's two clock phases.
