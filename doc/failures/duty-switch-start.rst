Duty bench: a switch start differs from .ic
===========================================

What failed
  The probe runs were moved into the prediction's ngspice session, which holds the restorer's
  input at its start through a switch released 1 ps after the operating point, because .ic cannot
  be changed within a session. The duty run still started from .ic, and the duty read 47.608% at
  tt against 47.563%, with a drift of -0.009 points across the window against 0.001
  (`signoff sim` of the duty bench at tt, schematic).

Cause
  The switch leaves the coupling capacitor at a slightly different charge from .ic at the same
  start. A probe from 0.25 V with the divider in place read a drift of 6.87 mV/ns through the
  switch against 6.80 mV/ns from .ic, which moves the secant's start by about 1.6 mV (0.3992 V
  against 0.3976 V at tt). Leaving the divider out of the probes moved the drift by 0.04%, under 0.1 mV of start.

Fix
  The duty run starts through the same switch as the probes. It then reads 47.564% at tt with a
  drift of 0.003 points, 0.0015 points from the duty run started from .ic at the probes' old start.
