Restorer trip point set the duty cycle
======================================

The restorer's feedback resistor carries no DC current, so the mean of its output equals the mean of its input, which settles close to the inverter's own trip point. The duty cycle after the restorer therefore follows the ratio of that trip point to vdd, and not the ring's swing. The first cut used 0.3 um devices, whose trip point sat near 0.75 V at tt (42% of vdd), and clk_out settled near 54% in a development run against a stand-in ring at 760 MHz (tt, schematic, outside the duty bench). The restorer now uses 0.15 um devices (nfet 0.6 um, pfet 1.2 um), which put the trip point near the middle of the supply at tt, and the taper's own skew partly cancels the drift of that point across the corners. The drift matters most when the ring's swing is small, because the restorer's input then crosses the trip point slowly and the duty cycle follows the trip point more closely.
