Design review
=============

The architecture was reviewed before design work by reviewers who had only the specification and the architecture. They worked concrete cases by hand and with small sampled-loop scripts, and ran no circuit simulation. Each finding below was fixed in the architecture before the blocks were designed. The last column names the test or run that covers the finding and says whether it exists in this release.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - No.
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R1
     - serious
     - Gains of α = 0.25 and β = α²/4 with one reference cycle of latency give a closed-loop bandwidth of 4.3 MHz and 1.74 dB of peaking, because 2 MHz had been taken as the open-loop crossover.
     - α = 0.165 and β = α²/8, which give 2.06 MHz and 0.8 dB and stay inside 1.5 to 3 MHz for gain errors from −22% to +29%.
     - The loop bench sets its gains from the measured fine step and TDC LSB (unit tests of the gain codes exist). The bandwidth and peaking rows need the sampled model, which is not built yet.
   * - R2
     - serious
     - Fine rounding and a 40 to 70 ps TDC LSB without dither make the locked loop limit-cycle near ±40 ps, about 21 ps rms at tt against 15 ps.
     - A first-order ΣΔ on the fraction of the fine code, single-inverter TDC stages with an LSB of at most 45 ps, and jitter taken from a time-domain run of the quantised model.
     - The ΣΔ is in the RTL and its unit test checks the mean code. The tdc bench prints the LSB at every corner. The jitter estimator and its row are not built yet.
   * - R3
     - serious
     - A beta multiplier on a negative-tc resistor makes the fixed-code frequency at ss near twice that at tt, and 1.3 GHz × 0.7 × 0.85 misses 800 MHz.
     - The bias resistor's temperature coefficient is chosen for a fixed-code spread of ±20%, and the schematic range at tt spans at most 320 MHz to at least 1.3 GHz.
     - The bias bench prints the header current and the fixed-code frequency spread from −40 to 125 C at every corner, which at ss includes the slow-cold crossing (5.5% at worst). The ff crossing at 125 C and 1.71 V was run once on the bias bench (9.2%). The dco rows run at every corner. The dco bench has not been run at the crossings.
   * - R4
     - serious
     - One 7-bit index over binary header and coarse codes cannot be monotonic, so a binary search settles on a wrong band.
     - A two-level search, header first and coarse second, with overlap required within a header and between adjacent headers' spans.
     - The dco bench prints overlap and monotonicity per header at every corner. The band search and its logic-bench case are not built yet.
   * - R5
     - serious
     - The whole band table at both fine ends is 256 operating points, 50 to 100 CPU minutes a corner.
     - One dco transient per header code, run side by side, and only the operating points that each bench needs.
     - Bench times at tt are recorded with each release. The loop bench ends 20 reference cycles after lock and runs ngspice with its ordinary trtol, which brought the transistor loop at tt to 21.7 minutes of wall time in all.
   * - R6
     - serious
     - Calibration with only the integral frozen leaves a type-I loop, so the count difference reads zero and cal_fail sets in every mode.
     - The loop is opened completely, fine is stepped by one or two codes, and the TDC ramp across 14 LSB is timed.
     - Not built yet.
   * - R7
     - serious
     - The divided edge lands one to three DCO periods late after a mode change, relock at 400 MHz exceeds 3 us, and lock_lost fires on every change.
     - The divider is preloaded with N − L, DIV is high for about half its period, lock_lost is armed only after locked, and a pull-in time-out sets lock_fail.
     - The div bench prints the release latency. The loop bench releases the divider through the controller's div_rst and reads the first divided edge. The RTL unit tests check that lock_lost stays low before lock. The model's relock sweep is not built yet.
   * - R8
     - serious
     - Temperature drift rails the fine range within a few tens of degrees, and lock_lost then restarts band search on the running tile clock.
     - In-lock coarse hops with a measured fine offset, one drift term for every stored mode, and no band search while locked.
     - Not built yet.
   * - R9
     - serious
     - Across a header change the banks switch at once while vring and vbp settle slowly, so the frequency can overshoot both modes.
     - Header segments are switched in their drains with gates on vbp, and codes are applied in two steps.
     - The ring switches its header segments in their drains. The two-step sequencer and the overshoot bench are not built yet.
   * - R10
     - serious
     - The range rows were run on the schematic of a ring that extracts at about 0.53 of it, and the layout fault had no check to fail.
     - The drawn ring gets its layout key, so every bench simulates it extracted, and its own configuration runs DRC, LVS and extraction.
     - Not built yet.
   * - R11
     - moderate
     - A floor-type code leaves half an LSB of offset, a signed mean can cancel a limit cycle, and a negative value fails a lone maximum by sign.
     - A replica of eight and a half stages, matched start and stop buffers, and the static error taken as the mean of \|τ\| at the TDC pins.
     - Unit tests of the measure (a constant −50 ps reads 50, ±100 ps alternating reads 100) exist. The tdc bench prints the offset of the code's zero. The static_phase_error row runs at every corner.
   * - R12
     - moderate
     - Band search at N = 16 leaves up to ±3% of fine, and a target beyond the table repeats the search forever.
     - A fine search by counting at N = 8 + m over 1024 cycles, bounded retries and range_fail.
     - Not built yet.
   * - R13
     - moderate
     - A plain restorer on vdd reads a 1.2 V ring swing at about 36% duty.
     - A restorer whose threshold tracks the middle of the vring swing.
     - The duty rows run at every corner and over 20 mismatch samples at tt.
   * - R14
     - moderate
     - Inverting bank drivers can turn a port bit of 1 into less load and positive feedback.
     - Polarity is defined at the ring's ports and measured.
     - The dco bench checks the polarity of every port bit at every corner.

Second review
-------------

A second reading of the architecture against the specification gave six more cases. None was simulated when it was raised. The table gives the case as it stands for the architecture and what covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - No.
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - S1
     - serious
     - Codes stored at −40 C and loaded at 125 C need a drift term larger than the fine range, and a saturated TDC then corrects only about 36 ps a cycle, so the loop cannot pull in.
     - Carry the drift term into the coarse code, scale it by a slope for each mode, and add a frequency correction to pull-in.
     - Not built yet. The relock run must store codes at one temperature extreme and load them at the other.
   * - S2
     - serious
     - A coarse hop through a binary carry (0111 to 1000) unloads three lines and loads a fourth, and a skew of 200 ps between them shortens one period by about 5%.
     - Drive the coarse bank with unary lines straight from flip-flops, so that a hop switches one line.
     - The ring has fifteen unary coarse lines driven as a thermometer code, and tests/test_tuning.py checks that each coarse step changes exactly one line. The controller's thermometer output and the shortest-period row through a hop are not built yet.
   * - S3
     - serious
     - A mode stored at the fastest coarse code of a header has no room to follow the ring as it warms, so drift tracking runs out of bands although the next header covers the target.
     - Overlap header spans enough for the full temperature and supply drift, have the band search choose a header with room, and add a row for the remaining room.
     - Not built yet.
   * - S4
     - serious
     - Switching a header segment in its drain couples charge into vbp behind its 100 kHz filter, which recovers in about 1.6 us while the sequencer waits only for vring.
     - Measure the frequency transient of each header change on transistors and replay it in the relock run, or bypass the filter resistor during the change.
     - Not built yet.
   * - S5
     - serious
     - Gains calibrated at −40 C with a −15% error fall to about 0.71 of nominal at 125 C, and the bandwidth falls below 1.5 MHz.
     - Track G/Δ while locked and rescale the stored gains, and add a bandwidth figure for calibration at one extreme and operation at the other.
     - Not built yet.
   * - S6
     - moderate
     - With a 1 ns step and a TDC window of about ±216 ps, both loops slew at the same rate, so the 20% agreement limit passes with the TDC LSB wrong by a factor of two.
     - Add a second step of about 6 LSB from lock, inside the window, and report the worse of the two, each as a share of its own step.
     - Not built yet, since the model comes with its own release.

Review of the first loop
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - No.
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - T1
     - serious
     - The bank cell drew about 3 uA a cell from vring, set per cell, so the fine carries read 8 to 11 LSB at tt and the fine bank reversed when cold.
     - One three-transistor NMOS-pass XOR unit with its lines driven from vdd, drawing nothing from vring or a ring node, repeated for every unit of both banks.
     - The fine bench (rows fine_dnl, and fine_cold_polarity and fine_cold_monotonic at ss and −40 C) and the dco rows at every corner.
   * - T2
     - serious
     - A ring node carrying over a millimetre of device width had 10 fF of wire estimated.
     - Wire loads from a floorplan estimate, 100 fF a ring node and each line from its length, written in larvet_ring.spice.
     - The dco, fine and ring benches run with those loads. The extracted ring will replace them.
   * - P4
     - serious
     - A top band of 1.14 GHz times a layout factor of 0.7 leaves the band search no room at mode 8.
     - Top band at least 1.24 GHz at ss and 1.71 V, at −40 and 125 C, and lowest band at most 320 MHz at ff.
     - dco f_high at ss and f_low at ff, and the ss −40 C top band and the ff 125 C lowest band run once. The ff 125 C lowest band is open (doc/failures/ring-hot-low-band.rst).
   * - P6
     - moderate
     - A fine DNL of 0.5 LSB moves α by 50% at that code.
     - Fine DNL at most 0.2 LSB at every corner.
     - The fine bench's fine_dnl row at every corner, with its unit tests in tests/test_fine.py.
