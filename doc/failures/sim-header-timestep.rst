Time step too small with the steered header
===========================================

After the steered header and the wider bias filter were joined to the rebuilt banks, the power bench's code search stopped at about 5.9 ns of its first code (header 3, coarse 12, fine 64 at tt) with ngspice's "Timestep too small", blamed on a code driver's branch, and the power run itself stopped at 98 ns on the body of the dump node's level-shift device (xmrl).

That device was written with vring on its drain and gl on both gate and source. Since the model is symmetric it still conducted as a diode from vring, but with its source and drain the wrong way round. Written as a diode-connected PMOS with its source on vring (drain and gate on gl), both decks run with the project's own simulator options. Gear integration and a gmin of 1e-11 S also got past the stop, but gear damped the ring so much that the supply current fell from 4.6 to 2.6 mA, which is why the benches keep trap integration.
