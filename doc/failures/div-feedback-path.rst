Feedback gate limited the clock rate
====================================

The first cut formed the Johnson feedback in one gate, not (q7 or q6 n0 or rs), with rs in series in its pull-up, and that gate drove the five taps of the chain directly. Its three-high PMOS stack charged the tap net slowly. At 2 GHz the feedback reached the selected stage 480 ps after the clock edge, and N = 9 miscounted at 2.5 GHz (development runs of the div bench's sweep deck at tt, schematic).

The feedback bit is now computed one cycle ahead from q5 and q6 and held in its own flip-flop, whose static output drives the taps, and the clear moved into the input stages of the five stages that can take the feedback. The tap input now settles 195 ps after the clock edge at 2 GHz, and every ratio counts right up to 2.5 GHz at tt, 2.0 GHz at ss and 3.0 GHz at ff, the top of the grid (div bench, schematic). The ss margin is thin, since a development run of the sweep deck at ss, made before the clear took its present form, saw N = 9 miscount at 2.25 GHz.
