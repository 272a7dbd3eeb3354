Operating point failed with the divider on clk_fb
=================================================

The self-biased restorer holds its output at its own trip point in DC, so clk_fb sits near mid-rail and the TSPC divider behind it has no clean operating point. With the divider connected, gmin stepping and source stepping both failed and the transient operating point ran for over ten minutes without a result. The duty bench now sets an initial condition on the restorer's input (xbuf.x) below the trip point, together with the ring's kick on osc. The divider's clock then starts at a rail, and the value is chosen near the coupling capacitor's final charge (the distance from the ring's mean to the trip point, below a low osc), so the self-bias has almost nothing left to settle.
