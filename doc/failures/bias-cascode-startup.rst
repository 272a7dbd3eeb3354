Start-up of the cascoded bias at ss and -40 C
=============================================

The cascoded beta multiplier first kept the old start-up leg, whose device mst drew current from p1 into n1. That turns the NMOS pair's gates on, but the pair's drains reach p1 and n1 only through the cascodes mc1 and mc2, whose gate vcn is fed by mp3, a copy of the PMOS mirror. With the mirror off, vcn stays at zero and the cascodes stay off, so the kick into n1 cannot close the loop. At tt, ff and at ss and 125 C leakage was enough to start it, but at ss, 1.71 V and -40 C (a bias-only transient with en rising at 0.2 us, schematic, development run) the leg was still on after 60 us and vbp sat at 1.46 V.

mst now pulls p1 towards vss. That turns on the whole PMOS mirror at once, so mp2 feeds the NMOS diode and mp3 feeds the cascode bias together, and mss turns the leg off as soon as n1 rises. In the same transient vbp then reaches its operating point at every corner and at ss and ff at both temperature extremes, within 1 mV at 30 us and within 0.1 mV at 50 us, and the leg's node st ends below 10 mV.
