Sense-amplifier flops read the taps late
========================================

The first flops were StrongARM sense amplifiers with a set-reset latch. Compared with the neighbouring tap, a flop on a tap that rose first saw its crossing at a high common mode and a flop on a tap that fell first saw it at a low one, so the n-input pair decided at different points of the crossing and the flops switched in pairs (codes 2, 4, 6 and so on in a coarse sweep at tt). Compared with a resistor-divided mid-supply reference, the input pair had so little overdrive that the amplifier went on integrating for 60 to 100 ps after the clock edge, and a tap that arrived after the clock still decided the flop (tdc bench decks at tt, schematic).

The flops are now master-slave transmission-gate flip-flops, which close their input within a few tens of picoseconds of the clock edge and need no reference.
