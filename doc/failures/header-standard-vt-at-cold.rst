Header and bias: standard-Vt devices near threshold at ss and -40 C
===================================================================

At ss and -40 C, vdd − vbp is about 0.97 V, which is close to the threshold of a standard-Vt PMOS with long channel. Two parts of the header change relied on such devices and failed there.

The bias filter's MOS capacitor (gate on vbp, the rest on vdd) was barely inverted, so a standard-Vt device of 100 by 10 um gave 2.7 pF, where a low-Vt one of 100 by 8 um gives 5.3 pF at the same point. The filter capacitor is now low-Vt, like the header sources, so it is inverted whenever the header conducts.

The dump node's level shift first used a standard-Vt PMOS. With its source at vring and its body at vdd, its gate-source voltage was about 1.0 V, so its gate sat near vss (0.13 V at header 1) and its resistor carried almost no current. The follower then held the dump node 160 mV above vring. Both devices of the level shift are now low-Vt and share body bias and current density.
