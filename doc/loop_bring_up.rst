Closing the loop
================

The loop was first closed with behavioural stand-ins for the ring, the divider and the TDC, and each was then replaced by its transistors, one at a time. The stand-ins were removed when the controller was rebuilt around its mode registers, and the loop deck contains none.

Every run below started at tt from the controller's preset codes with DIV 1 ns behind REF, with kp and ki set for α = 0.165 and β = α²/8. The "settle" column is the first reference cycle after which every DIV-to-REF error stays within 200 ps. The static phase error is the mean of \|τ\| over the last 20 cycles.

.. list-table::
   :header-rows: 1

   * - Blocks as transistors
     - Stand-ins
     - Initial error
     - Settle
     - Locked
     - Static phase error
     - Wall time
   * - none (stub bias and buffer)
     - ring, divider, TDC
     - 1001 ps
     - 16 cycles
     - yes
     - 13 ps
     - 18 s
   * - divider, buffer (stub bias)
     - ring, TDC
     - 1000 ps
     - 16 cycles
     - no, within 120 cycles
     - 24 ps
     - 698 s
   * - all five blocks
     - none
     - 999 ps
     - 35 cycles
     - no, within 220 cycles
     - 36 ps
     - 2586 s
   * - all five blocks, vring start, mean fine step
     - none
     - 999 ps
     - 54 cycles
     - yes, after 145 cycles
     - 23 ps
     - 1299 s

Notes on each step:

* Stand-ins. The ring is a d_osc whose frequency follows the code bits (800.5 MHz at the preset, 0.08% a fine code), the divider is a free-running d_fdiv by 16, and the TDC is a Verilog model inside the controller's d_cosim, because libvvp runs only one simulation in a process. A first run with the stand-in ring at 803 MHz slewed at 110 ps a cycle and overshot to −1.4 ns, since a 0.375% offset is 4.7 fine codes and the integral gains only 0.05 code a cycle while the TDC saturates. The code search must therefore land within about one fine code, which the tuning search does by interpolation and a check run.
* Divider. The real divider realigns on the controller's div_rst, so the first DIV edge after release is paired with the next REF edge and the initial error came out at 1000 ps as set. The error settles within 200 ps after 16 cycles but then decays with a time constant near 8/α ≈ 48 cycles from the −130 ps left by the integral's charge during saturation. Lock detection needs 64 cycles with \|e\| ≤ 2 after that, so the run was lengthened to 180 cycles.
* Ring, bias and TDC. With every block on transistors the loop pulled the 1 ns error inside 200 ps in 35 cycles, but the error then stayed near −130 ps for about 100 cycles and locked never rose within 220 cycles. The fine code that held the frequency climbed from the preset 61 to 67, so the ring was slowing by about 0.45% over the run. The cause was the operating point, which had the ring stopped and vring near vdd, so the header's gate charge landed on vbp behind its 1.6 us filter when the ring started (doc/failures/loop-vbp-drift.rst). The bench now starts the operating point with vring at the rail that the running ring holds. The same run also showed that ngspice cuts trtol to 1 as soon as a deck holds an XSPICE device, which took 1.7 times the time points of the block benches' own setting. The loop deck sets it back to 7 (xtrtol), the value of every block bench, and ends 20 reference cycles after locked rises instead of running a fixed length.
* Gains. The tuning search's own step, between the chosen fine code and its neighbour, read 0.027% at tt, while the band's mean step was 0.059%, because one code's step carries the binary groups' mismatch. Gains set from the single step were about twice the target (the loop pulled in at 115 ps a cycle and locked within 95 cycles). The bench now uses the band's mean step. At ss the same bench locked after about 150 cycles with a static phase error of 28.8 ps (1242 s). At ff the fine bank reverses at −40 C, the band's mean step reads 0.0094%, and the loop does not lock.

Calibrated start
----------------

The loop bench starts the transistor loop the way a part restores a mode. It first runs the block simulations that the model needs at the corner's own temperature, fits the sampled model, and runs the controller reference's cold start on it for mode 8 alone. The oscillator is measured in two rounds, because the transistor runs use mode 8's header alone. Round one runs one deck for each header that the band search reads, with the model bench's coarse points at fine 0 and mid-scale fine (64) at coarse 7, which is the one fine code that the band search counts at. Header 9, where the trim count and the search start, is measured first, together with the divider's release and the TDC's vernier sweep. The controller reference then runs around a plant that holds only the headers measured so far and stops at the first cycle in any other header, which is measured before the search is run again from the start. Since a header that the search never reads cannot move it, the header found is the one that a fit of every header would give. Each header's fit takes the quadratic through its coarse points and the weight of the four unary lines that mid-scale fine sets from its own point, with every fine line given its share of it by its units, and the band search on that model names mode 8's header. Round two runs that header's whole deck as the model bench has it, so that header's fit is the model bench's. The cold start then runs on the refitted model. If it reads a header that round one has not measured, that header is measured in the same way. If it takes a header not measured in full, that header gets one more round, and a header that moves again stops the bench. The bench prints band_hdr, band_headers, band_header_measured, fitted_header, fitted_headers and dco_points, and the CPU seconds of each part on stderr. The entry that the cold start stores (hdr, coarse, fine, Kp, Ki) is compiled into the warm-start harness (bench/cosim/larvet_ctrl_warm.sv) as parameters, and the harness restores it through the register port and requests mode 8. The harness raises en and the request at reset, writes the valid word first, and runs the controller with no bias, header or realign wait and no trim count, with trim0 and trim1 held at the corner's trim code, so the divider is released on REF edge 14, counted from 0. When the model's calibration cannot run, the codes come from the tuning search on transistors and the gains from α = 0.14 and β = α²/8 at the local fine step that the search measures, and the bench prints codes_from_model = 0. dco_check_error_pct is the fit's error at mode 8's stored code, moved off every row of the fit as in the model bench, read from a deck of mode 8's header with that code alone.

Two transistor runs follow. Each is the corner's whole deck (larvet_analog with every block and 200 fF on clk_out) with the RTL in d_cosim, at the time step of the fit's decks of mode 8's header, so that the deck and the model share one operating point.

.. list-table::
   :header-rows: 1

   * - Run
     - Start
     - Length
     - Gives
   * - loop_rail
     - reset, ring at the stored codes
     - 2 REF cycles
     - the running vring, which the step run starts from, and the ring's frequency (deck_error_pct, the fit's error against it), both from 30 ns to the end
   * - loop_step
     - reset, then DIV 6 LSB ahead of REF at the release
     - 12 preset edges 2.5 ns apart, then 48 to 144 REF cycles
     - count, correction, static_phase_error_ps and the agreement step

The REF edges up to the release come 2.5 ns apart, eight to a reference period, because the harness only counts them there. The edges after it come from a pulse source that starts 5 ns past its place. The step run stops at the first DIV edge after the release, reads the crossing of that edge and of the release's REF edge, and alters the pulse source's delay so that the next REF edge crosses 6 LSB after the DIV edge, and then resumes. A separate probe run did this before, which had to be the same deck up to the release, since the first DIV edge lands wherever the ring's phase is at the release (doc/failures/loop-probe-phase.rst). The bench stops with an error if the RTL harness releases the divider on another edge than its Python copy, or if the first REF edge after the release misses its place by more than half an LSB, and prints the lengthening of the release cycle as step_ref_shift_ps. The step run ends half a period after its 48th REF edge plus the 5 ns that the edges may be late. The step run starts from the calibrated entry, so its loop starts in lock apart from the phase step and the model's frequency error, which the pull-in removes in both.

Lock is judged in the specification's two-run form. locked is 1 when, in the model's settling run of 240 REF cycles from a 1 ns step, the controller has raised locked, every error of the last 20 cycles is within 200 ps and the means of the last two runs of 32 errors lie within 0.2 LSB of each other, and when loop_step pulls its first error in (the mean of \|τ\| over its last 20 cycles is under half the first error, and no cycle after the tenth reaches 8 LSB). static_phase_error_ps is the mean of \|τ\| over the last 20 cycles of loop_step, timed at the TDC pins at half swing. It is left out when the loop did not lock, and when the mean of τ over the last 20 cycles differs from the mean over the 20 before them by more than 0.2 LSB, as the model's settling run is judged. static_phase_settled and static_phase_drift_lsb give that test. The step run holds 48 REF cycles, or more, up to 144, where the model's run from the same step needs them for its own two means to agree within 0.2 LSB and to go on agreeing for 40 cycles more (step_cycles). The stay is needed because the means also agree for a cycle or two where the tail of the pull-in peaks, which at ss sized a first run at 53 cycles that had not settled.

For the agreement the bench runs the reference around the fitted plant through a copy of the harness in Python, with the same entry, and lengthens the model's release cycle so that its first error equals the transistors' first error. model_error_pct is the largest difference in DIV-to-REF error over the 48 cycles of loop_step, as a share of its first error.

The first runs of the calibrated start at tt and ss were made before the probe shared the later runs' start (doc/failures/loop-probe-phase.rst), so their steps did not land where they were set. Both settling runs ended 64 cycles after locked rose. Every figure is from the schematic on transistors except the model's responses.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt (25 C)
     - ss (125 C)
   * - entry (hdr, coarse, fine, Kp, Ki), from the model's cold start
     - 3, 8, 49, 226, 253
     - 3, 7, 73, 300, 336
   * - TDC LSB, local fine step
     - 27.2 ps, 0.088%
     - 35.5 ps, 0.084%
   * - first error of loop_settle
     - 541 ps
     - 741 ps
   * - lock detected, settled, locked
     - 1, 0, 0
     - 1, 1, 1
   * - static phase error (last 20 cycles)
     - 11.6 ps from loop_errors.csv, not printed without lock
     - 28.7 ps
   * - first error of loop_step
     - −620 ps
     - −471 ps
   * - model error, loop_settle and loop_step
     - 33.1%, 28.5%
     - 28.0%, 70.4%
   * - CPU and wall time of the bench
     - 54 min, 45 min
     - 48 min, 60 min

At tt the loop locked within 25 cycles and rode a ±15 ps limit cycle, but the two last 32-cycle means still differed by 7 ps (0.26 LSB), because the PI tail of about 57 cycles had not died out 64 cycles after lock. The settling run now ends 96 cycles after lock. At tt the transistors locked at fine 47 and 48 against the model's 49, a frequency error of the model near 0.13% at that code, which alone moves the phase by about 26 ps a cycle while the TDC saturates.

On the four-segment ring
------------------------

Each column is one run of ``signoff sim signoff/larvet.toml loop --corner <corner>`` with LOOP_PARALLEL=1, on the schematic with the bias trim at the corner's code: tt on commit 8e71efe, ss on commit 2251fb6 and ff on commit 6becfde. The tt run predates the xhigh_po resistors' temperature coefficient, which leaves 25 C as it was.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt (25 C)
     - ss (125 C)
     - ff (-40 C)
   * - entry (hdr, coarse, fine, Kp, Ki)
     - 6, 5, 75, 248, 277
     - 10, 8, 56, 356, 399
     - 4, 7, 59, 200, 225
   * - dco_check_error_pct, deck_error_pct
     - -0.0041, -0.0038
     - 0.0049, 0.0027
     - 0.0023, -0.0020
   * - step_cycles
     - 71
     - 96
     - 56
   * - locked
     - 1
     - 1
     - 1
   * - static_phase_settled, static_phase_drift_lsb
     - 1, 0.113
     - 0, -0.241
     - 0, 0.406
   * - mean of \|τ\| over the last 20 cycles
     - 18.1 ps (static_phase_error_ps)
     - 8.6 ps
     - 13.6 ps
   * - model_error_pct
     - 17.9%
     - 23.1%
     - 19.7%
   * - CPU (s), of which loop_step
     - 1699, 1206
     - 2241, 1660
     - 1919, 962

At ss the loop sits in a limit cycle of some 17 REF cycles between about -14 and +31 ps, so successive means of 20 cycles move with its phase (25.0, 7.9, 11.3 and 2.7 ps from cycle 16 on) and never agree within 0.2 LSB. At ff the error creeps from -20 to -12 ps over the last 30 cycles. In both the model's run from the same step settled sooner than the transistors', so the step run's sizing fell short. The ff run printed every figure, but its round-one deck of header 9 stopped once on a time step too small and ran again at 0.9 of its step, and the oscillator pool's note of that retry quotes ngspice's message, which signoff reads as a failed simulation, so signoff took every loop row at ff as not measured.
