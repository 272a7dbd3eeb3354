Restorer trip point drifted over the corners
============================================

The first restorer was a self-biased inverter of standard-Vt devices at 0.15 um (nfet 0.6 um, pfet 1.2 um). Its trip point moves by about 1.7% of vdd from tt to ff and by 3% from tt to ss, and the duty cycle at clk_out read 50.9% at tt, 50.6% at ss and 52.4% at ff (duty bench, schematic), the ss figure only because the ring's own asymmetry and the taper's skew happened to cancel the drift there. Ten mismatch samples at tt with the codes held at the tt code (development runs of the duty deck, schematic) gave a sigma of 0.91%, of which about 0.64% came from the restorer's two small devices, 0.28% from the taper and 0.25% from the ring. A part at 3 sigma at ff would then sit near 55%.

Longer standard-Vt devices (0.3 um) matched better but drifted more, 1.9% from tt to ff at the whole chain. The self-biased trip points of low-Vt devices drift about half as much over the corners (0.9% of vdd from tt to ff and 1.9% to ss, against 1.7% and 3.0%, in an operating-point sweep of shorted inverters at 0.35 to 1 um).

The restorer now uses low-Vt devices of 1.5/0.5 um (n) and 3.9/0.5 um (p), eight times the first cut's area, with a coupling capacitor of about 200 fF and a feedback resistor of about 100 kohm, so the bias still settles in about 20 ns. The first taper stage was doubled to 2/4.4 um for matching. With the codes held, the chain reads 49.9% at tt, 49.8% at ss and 50.1% at ff, and eleven samples at tt give a sigma of 0.19%. The duty bench reads 49.7% at tt, 49.9% at ss and 49.8% at ff, and 48.9 to 49.9% (sigma 0.28%) over the 20 samples at tt, where each sample is tuned to its own code.
