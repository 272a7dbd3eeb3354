Flop mismatch exceeds the DNL limit
===================================

The master of each flop was built from minimum devices (0.42 um), whose nfet threshold spreads by about 55 mV (one sigma) in the kit's mismatch model. Each flop's switching delay moved by about 4 ps (one sigma) between mismatch samples, and three samples at tt read a DNL of 0.96, 0.82 and 0.50 LSB against the 0.5 LSB limit (tdc bench, schematic). Flops on rising taps spread most, because the p side of the pass gate stayed on for about 66 ps after the n side had closed and the minimum keepers took part in the decision in that window (development runs of the tdc bench at tt, schematic).

The master now has a 0.84 um n pass device, an inverter of 1.26 um n and 2.52 um p, and keepers of 0.84 um. The clock_d inverter was widened to 6 um n and 12 um p, so the two halves of the pass gate close about 50 ps apart. The flops' delay spread fell to about 1.7 ps (one sigma), and five samples at tt read 0.09 to 0.29 LSB (tdc bench, schematic). The larger flop loads the taps more, so the line stage was widened to 4.8 um n and 13 um p, which keeps the LSB at 27.4 ps at tt.

Lengthening the master's devices to 0.3 um lowered the spread as well, but it left the master latch so slow that a flop sampled close to its threshold was still unresolved 1.9 ns later, and the bench's codes_ok read 0 (development runs of the tdc bench at tt, schematic). Every master device is therefore at 0.15 um.
