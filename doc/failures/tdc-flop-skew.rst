Flops on falling taps switched early
====================================

The first transmission-gate flops took the p side of the input pass gate and the n side of the master keeper from the clock itself and the n side of the pass gate from a local inverse. The keeper could then pull the master low before the pass gate had closed, so a flop on a falling tap read the edge as passed about 64 ps before a flop on a rising tap would have. Each odd flop switched ahead of the even flop before it, and the ones-count widths alternated between about 27 and 48 ps (development runs of the tdc bench at tt, schematic).

The pass gate and the keeper now take both phases from one shared pair, clock_b and clock_d, so the keeper engages only as the pass gate closes and every flop sees the same edges. The remaining skew between rising and falling taps is set by the width of the pass gate's p side, because that side alone passes the last part of a rising tap. At 0.46 um against 0.84 um on the n side it keeps every code width at tt within 1.1 ps of the LSB, while the line stage has equal rise and fall steps (tdc bench at tt, schematic). The first code also read about 18 ps wider than the rest while tap0 followed the start fan-out directly. A shaping stage now drives tap0 with the same edge as every other tap, and the excess went away (development runs of the tdc bench at tt, schematic).
