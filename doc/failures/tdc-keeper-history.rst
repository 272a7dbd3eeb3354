TDC flop: the master's keepers held the previous decision
==========================================================

What failed
  The tdc bench swept the start-to-stop delay in rising order only, with a lead cycle one LSB
  below each probe, so a flop near its threshold had always read 0 in the cycle before. In the
  loop the ones count falls whenever the oscillator runs below N times the reference. Swept in
  that order as well, the bench read a DNL of 0.461 LSB at tt, 0.414 at ss and 0.395 at ff,
  against 0.069, 0.042 and 0.164 in rising order, and 0.391 to 0.623 LSB over the 20 mismatch
  samples at tt, 13 of them over the 0.5 LSB limit (`signoff sim` of the tdc bench on commit
  a080f71, schematic). The thresholds of the flops on rising taps moved 12 to 14 ps between the
  orders and those on falling taps 2 to 4 ps, so the codes alternated between about 0.6 and
  1.4 LSB. A deck of the TDC in the loop's conditions (a 20 ns cycle, the reference through a
  kit clkbuf_2, start through a copy of the divider's output stage, a linear sweep 2 ps a cycle)
  read 0.411 LSB at tt in the falling order, with code widths of 18 and 36 to 38 ps (development
  run, schematic).

Cause
  Each keeper stack of the master (a pfet gated by mb in series with one gated by clock_b, and
  an nfet pair gated by clock_d and mb) had an inner node that floated while the master was
  transparent and kept the level of the last decision. When the stack turned on at the next
  sample, it shared that charge onto m. The p stack turned on as clock_b fell, while the p side
  of the input pass gate stayed open for about 48 ps more until clock_d rose, and the rising
  taps, which only that side passes, were decided in that window, so they leaned toward their
  last code. The slave also opened onto mb at clock_d's rise and shared its last level onto the
  master while a flop near its threshold was still resolving.

Fix
  The master's loop now closes through a pass gate from an inverter output (mr), which is driven
  at every moment, and the slave takes its input through an inverter of its own (mx), so no node
  that the master's decision sees holds the last code. In development runs of the tdc bench at
  tt (schematic), the driven feedback alone read 0.154 LSB rising and 0.225 falling, with 6 ps
  between the orders, and with the slave fed from mr, 0.069 and 0.338 with 9 ps. With the
  buffered slave the orders agreed within 1.5 ps, one step of the bench's lattice, but odd codes
  read 7 ps wider than even ones (0.16 LSB). Narrowing the input pass gate's p side from 0.46 to
  0.42 um balanced them (0.066 LSB). A wider p device in the master's inverter (3.2 um) balanced
  them too, and read 0.286 LSB worst of the 20 samples against 0.255. The start fan-out's
  dummy load follows the lighter clock_b load, and the clock_d inverter now closes the pass gate's
  p side about 45 ps after the n side.
