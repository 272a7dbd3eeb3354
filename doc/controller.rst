Controller
==========

larvet_ctrl is synthesisable SystemVerilog clocked by the 50 MHz reference (clk_ref). After reset and en it enables the bias, waits for it, sets the bias trim from a count of the ring at a reference code, waits for the bias again, and calibrates every mode whose register entry is not yet valid: a band search, step counts, a locked pull-in and an open-loop gain calibration. It then waits for a mode request, loads the stored codes with the drift since they were stored, realigns the divider once, slews the phase into the TDC window and hands over to the PI filter. While locked it hops coarse lines as the oscillator drifts and tracks the loop gain with sparse open-loop ramps.

The top level is rtl/larvet_ctrl.sv with the submodules larvet_sync, larvet_edge_counter, larvet_loop_filter and larvet_lock_detect. model/controller.py is its bit-exact reference.

Ports
-----

==========  =========  =====  ==================================================================================
Port        Direction  Width  Function
==========  =========  =====  ==================================================================================
clk_ref     in         1      50 MHz reference, the clock of everything but the edge counter
rst_n       in         1      active-low reset, asserted asynchronously and released on clk_ref
en          in         1      enable, synchronised by two flops
mode        in         4      requested mode m (N = 8 + m), values above 8 taken as 8, stable while mode_req is high
mode_req    in         1      mode request, synchronised by two flops, four-phase handshake with busy
tdc_q       in         16     TDC code, the taps that DIV has passed
clk_div     in         1      divided clock, used only by the edge counter
reg_addr    in         7      register address {mode, word}
reg_wdata   in         16     register write data
reg_we      in         1      register write strobe, sampled on clk_ref
bias_en     out        1      bias enable
trim        out        2      bias trim code 2·trim[1] + trim[0], trim[0] driving trim0, 1 after reset
hdr         out        4      header code 1 to 15, 0 stopping the ring
c           out        15     coarse bank lines, thermometer: code n drives c[n−1:0] high
fb          out        4      fine bank binary groups of 1, 2, 4 and 8 units: fine[3:0]
fu          out        7      fine bank unary lines of 16 units, thermometer: fu[k] high when fine[6:4] > k
ndiv        out        5      divide ratio N
div_rst     out        1      divider reset
locked      out        1      lock in the requested mode, the tile's clock enable
lock_lost   out        1      lock lost in the current mode, or drift ran out of coarse lines
lock_fail   out        1      no lock within the pull-in time-out in the current mode
cal_fail    out        1      cal_fail flag of the mode being loaded or calibrated
range_fail  out        1      range_fail flag of the mode being loaded or calibrated
busy        out        1      mode request accepted and not yet finished
reg_rdata   out        16     read data, one clk_ref cycle after reg_addr
==========  =========  =====  ==================================================================================

The controller works on a 7-bit fine code from the sigma-delta modulator and drives it to the ring as four binary groups and seven unary lines. The unary lines are decoded from the code's upper three bits in flops of their own, clocked with the code's flops, so fine 16 sets fu[0] alone, every line changes on the same edge and none can glitch. A carry into a unary line switches that line and the four binary groups, at most 31 units, where a 7-bit binary bank switched 127 at the 63 to 64 carry. A bit of 1 on c, fb or fu loads the ring and lowers the frequency, and a header bit of 1 raises it. The PI filter therefore adds e to fine. Every output is a flop or a gate of two flops, and every flop has an asynchronous reset, so no output is unknown while rst_n is low. With en low, every register but the mode entries returns to its reset value: bias_en = 0, div_rst = 1, trim = 1, hdr = c = fb = fu = ndiv = 0 and every flag 0. The mode entries are cleared only by rst_n.

Parameters
----------

Every count is sized from its parameter, so a bench can shorten any wait with ``-P`` and no counter wraps.

==============  =======  ======================================================================
Parameter       Default  Meaning
==============  =======  ======================================================================
BIAS_CYCLES     2500     bias wait after en (50 us)
HEADER_CYCLES   25       wait after a header change (0.5 us)
SETTLE_CYCLES   4        wait after a coarse or fine change in a search
DRAIN_CYCLES    8        wait after a count window closes before the count is read
REALIGN_CYCLES  2        div_rst high cycles at a realignment
BAND_WINDOW     256      header and coarse count window (multiple of 16)
FINE_WINDOW     1024     fine search count window
STEP_WINDOW     4096     fine step and band offset count window (power of 2)
BAND_TRIES      2        header moves allowed in search of the coarse margin
BAND_MARGIN     3        coarse codes wanted on either side of the stored code
HDR_START       9        first header of the band search
LOCK_CYCLES     64       in-window updates for locked
LOST_CYCLES     8        saturated updates in a row for lock_lost
PULL_IN_CYCLES  500      updates before lock_fail (10 us)
DEFAULT_KP      239      nominal Kp (G/Δ = 0.6), kept when calibration fails
DEFAULT_KI      268      nominal Ki (G/Δ = 0.6), kept when calibration fails
CAL_STEP        2        fine codes of a calibration ramp
CAL_RAMPS       8        calibration ramps in each direction (power of 2)
CAL_TIMEOUT     256      updates allowed for one calibration ramp
SLEW_CODES      6        fine offset of the pull-in slew (about 0.5%)
HOP_MARGIN      4        integral codes from a rail that trigger a coarse hop
TRACK_PERIOD    65536    locked updates between gain-tracking ramps
TRACK_RAMPS     256      ramps averaged for one gain update
TRIM_WINDOW     1024     trim count window
TRIM_TRIES      3        trim counts allowed before the reset code is kept (0 skips the count)
TRIM_FAST       1600     least trim count for code 0 (1250 MHz at header 9)
TRIM_TYPICAL    1114     least trim count for code 1 (870 MHz)
TRIM_SLOW       832      least trim count for code 2 (650 MHz)
TRIM_CYCLES     1250     wait for vbp after the trim code is set (25 us, five time constants of its filter)
==============  =======  ======================================================================

Registers
---------

Each of the nine modes has an entry of eight 16-bit words at reg_addr = 8·m + word. Mode field 15 writes the word into all nine entries at once and reads as 0, as do modes 9 to 14 and word 7. Unused bits read as 0.

====  ============  ====  ==========================================================================
Word  Field         Bits  Content
====  ============  ====  ==========================================================================
0     valid         15    entry calibrated, so the cold start skips it
0     range_fail    14    the target lies past the reach of every header tried
0     cal_fail      13    gain calibration failed and the default gains are stored
0     hdr           7:4   header code 1 to 15
0     coarse        3:0   coarse code 0 to 15
1     fine          6:0   fine code
2     kp            11:0  Kp, unsigned Q2.10
3     ki            11:0  Ki, unsigned Q0.16
4     fine_step     11:0  count difference between fine − 16 and fine + 16 over STEP_WINDOW
5     band          10:0  fine codes one coarse step is worth, Q7.4
6     inverse       15:0  2\ :sup:`10 + log2 STEP_WINDOW` / fine_step
====  ============  ====  ==========================================================================

A chip restores its modes by writing words 1 to 6 of each entry and then word 0 with valid set. The sequencer writes a whole entry when it finishes a mode, and that store takes priority over a port write to the same entry in the same cycle.

Start-up
--------

rst_n clears a two-flop synchroniser, whose output resets the rest of the design, so the reset is released on the second clk_ref edge after rst_n rises. On the first edge with the synchronised en high, bias_en rises. The trim count releases div_rst BIAS_CYCLES + 2 edges later, and the band search of the first invalid mode follows the wait for vbp. The cold start takes the invalid entries in order from mode 0, each with the steps below, and locked stays low throughout. When no invalid entry remains, the controller waits for a mode request while the loop keeps running in the last mode searched, or in the trim count's code when every entry was valid.

Bias trim
---------

The trim rule runs once after each rise of en, after the bias wait and before any band search. With trim at code 1, the ring runs at header 9, coarse 8 and fine 64 with N = 16. After HEADER_CYCLES the edge counter of the band search counts divided edges over TRIM_WINDOW cycles, and the count sets the code.

===============  ====  ================================
Count            Code  Ring at the reference code
===============  ====  ================================
1600 or more     0     1250 MHz or more
1114 to 1599     1     870 to 1250 MHz
832 to 1113      2     650 to 870 MHz
1 to 831         3     below 650 MHz
===============  ====  ================================

A count of 0 means that no divided edge came back, and the count is taken again after another HEADER_CYCLES, up to TRIM_TRIES counts in all. If every count reads 0, the reset code 1 is kept. The new code moves the bias current by about 6%, so the sequencer then waits TRIM_CYCLES with the ring running before the scan, because vbp settles with a time constant of about 5 us. The code holds until en falls.

Cold start of a mode
--------------------

The edge counter counts clk_div rising edges in the clk_div domain. The window flop in the clk_ref domain passes a two-flop synchroniser into it, the count clears as the synchronised window opens and saturates at its top, and the synchronised window comes back through two more flops, which tell that clk_div ran. The count is read DRAIN_CYCLES after the window closes, and as 0 if clk_div never ran.

The band search runs with N = 16, fine = 64 and the target count BAND_WINDOW/16 · (8 + m). It starts at HDR_START with coarse 8 and moves the header one code a measurement toward the target until the count reaches or passes the target, or header 1 or 15 is reached, and keeps the header whose count was nearest. The walk does not stop where the count gets no nearer, because headers 4, 8 and 12 carry the same current as 3, 7 and 11 and can run slightly slower than them. The coarse code is then moved one code a measurement toward the target, in the header kept, while the count gets nearer. If the coarse code found is within BAND_MARGIN of either end, the neighbouring header on that side is searched again, up to BAND_TRIES times. Of the headers searched, the one whose coarse code leaves the most codes on its nearer side is kept. The fine search then sets N = 8 + m and finds fine by successive approximation, keeping each bit while the count over FINE_WINDOW is at least FINE_WINDOW. range_fail is set when the kept coarse code is 0 or 15 and the fine search ends at 0 or 127, so a target that only fine reaches is still stored.

Three counts over STEP_WINDOW follow: fine − 16 and fine + 16 at the found coarse code, and fine at the next coarse code. They give fine_step and, by a sequential division, band and inverse. The mode is then loaded as after a request, with the default gains, and pulled in. lock_fail sets cal_fail. Once locked, the gain calibration opens the loop: the integral is frozen, the proportional path is off and fine is set CAL_STEP codes above the rounded integral, which drives DIV to the lagging edge of the window. Fine then alternates CAL_STEP codes below and above, reversing at each saturated code, and each ramp counts the updates n from the first code at or above −7 to the first at or above +7 (or from +7 down to −7). With U and D the sums of n over CAL_RAMPS rising and falling ramps,

    Kp = 5243 · CAL_STEP · U · D / (256 · CAL_RAMPS · (U + D)),  Ki = 5872 · CAL_STEP · U · D / (256 · CAL_RAMPS · (U + D)),

which is α·1024/(G/Δ) and (α²/8)·65536/(G/Δ) with α = 0.14 and G/Δ = 7·CAL_RAMPS·(U + D)/(CAL_STEP·U·D). Both divisions are sequential, one quotient bit a cycle. cal_fail is set and the default gains stored when a result lies outside half to twice the default, when a ramp takes CAL_TIMEOUT updates, when a ramp saturates before it crossed both thresholds, or when the locked code leaves less than CAL_STEP to a rail. The entry is then stored with valid set.

Mode change
-----------

A request is accepted when the synchronised mode_req is high, busy is low and no cold start is running, and busy rises. mode is sampled on that edge. The drift term is updated from the running mode, the stored codes of the new mode are shifted by it, and coarse hops of the mode's own band offset bring the shifted fine code clear of the rails. ndiv is set. If the header changes, the new header is applied with every coarse line and fine code loaded, and the coarse and fine codes follow HEADER_CYCLES later. The integral is loaded with the shifted fine code, the gains with the stored ones times the tracked ratio, and div_rst is pulsed for REALIGN_CYCLES. The code taken on the release edge is skipped.

While the code saturates, fine is held SLEW_CODES away from the loaded code in the direction of the code's sign, which slews the phase into the window. The first two unsaturated codes e1 and e2 give the frequency error, and on the edge after e2 the integral is loaded with fine plus (e2 − e1)·Kp·457/65536 codes, 457 being 65536/(0.14·1024), which removes it with the tracked G/Δ. A difference of one code is taken as none, because it is the TDC's quantisation: a drift of a fifth of an LSB a cycle reads as a whole LSB there, a false 0.18% at 800 MHz, which the integral path then takes some 60 cycles to undo. The slew's own part cancels, because fine then already carries the slew offset. The extra edge keeps that product off the half-cycle path from the falling-edge capture. Only the first product registers, the lock detector and the small calibration and tracking counters use the error within that half cycle. A saturated code before e2 restarts the slew. The PI filter then runs. busy falls once the pull-in has ended (locked or lock_fail) and mode_req has been seen low since the request was accepted, so a request raised during a change is taken after it.

PI filter and sigma-delta modulator
-----------------------------------

The TDC takes its code on the REF rising edge. The controller counts the ones of tdc_q and stores e = ones − 8 on the next falling edge, so a bubble costs at most one LSB. The next rising edge registers Kp·e and Ki·e, and the edge after updates the integral, the modulator and fine, two REF cycles of latency in all.

===================  ======================  ============  ===============================================
Quantity             Format                  Range         Rule
===================  ======================  ============  ===============================================
e                    signed integer, 5 bits  −8 to +8      ones(tdc_q) − 8
Kp                   unsigned Q2.10          0 to 3.999    value Kp/1024
Ki                   unsigned Q0.16          0 to 0.0625   value Ki/65536
integral             signed Q8.16, 25 bits   0 to 127.0    integral + Ki·e, clamped to [0, 127·2\ :sup:`16`]
residue              unsigned Q0.16          0 to 1        low 16 bits of integral + Kp·e·2\ :sup:`6` + residue
fine                 unsigned, 7 bits        0 to 127      (integral + Kp·e·2\ :sup:`6` + residue) >> 16, clamped
===================  ======================  ============  ===============================================

The integral is clamped at every update, so it cannot wind up while the TDC saturates.

Drift tracking
--------------

When the integral comes within HOP_MARGIN codes of a rail while the PI filter runs, a coarse line is switched on the same edge as the integral jumps by band/16 codes, so the frequency stays put. Near the top rail the coarse code rises by one and the integral falls, near the bottom the reverse, and only one flop of c changes. With no line left, lock_lost is set. The drift term is a fractional frequency, kept as the count change over STEP_WINDOW that it causes, times 2\ :sup:`12`, which is the same for every mode. On each accepted request it grows by the running mode's movement since its load, (integral − loaded integral + (coarse − loaded coarse)·band·2\ :sup:`12`)·fine_step/2\ :sup:`9` with the integral in Q.16, and the new mode's integral starts at its stored fine code plus drift·inverse/2\ :sup:`1 + log2 STEP_WINDOW`, in Q.16. No band search runs after the cold start.

Gain tracking
-------------

Every TRACK_PERIOD locked updates in the requested mode, the integral is held, the proportional path removed and the modulator run on the integral plus one code for six cycles. The six codes that this step moves, from the first update after it, are fitted with weights −5, −3, −1, 1, 3, 5, and the weighted sums S are added over TRACK_RAMPS ramps. The gain ratio becomes 20552090·TRACK_RAMPS·4096/(−S·Kp) in Q.12, with Kp the mode's stored gain, limited to 0.5 to 1.5, and the running Kp and Ki are the stored ones times the ratio. Every later load applies the same ratio to the new mode's stored gains. A mode change discards the ramps taken so far.

Lock detection
--------------

The detector runs on every update in the pull-in and in lock and restarts on every mode change.

=========  =======================================================================================
Output     Rule
=========  =======================================================================================
locked     rises on the LOCK_CYCLES-th update in a row with \|e\| ≤ 2, and falls with lock_lost
lock_lost  armed once locked has risen, fires on the LOST_CYCLES-th update in a row with e = ±8
lock_fail  set on the PULL_IN_CYCLES-th update if locked has not risen by then
=========  =======================================================================================

All three stay low during the cold start, whose own pull-ins use the detector internally.

Reference model
---------------

model/controller.py holds the class Controller, built with the same parameter names as keyword arguments. ``reset()`` is rst_n low. ``step(code, edges, rst_n, en, mode, mode_req, reg_addr, reg_wdata, reg_we)`` is one clk_ref rising edge: code is the TDC code that the falling edge before it captured (the code taken on the previous rising edge), edges the clk_div rising edges since the previous rising edge, and the pins as that edge samples them. It returns a dictionary of every output port after the edge. ``encode(entry, word)`` gives a register word of an entry dictionary, ``thermometer(taps)`` a TDC code and ``coarse_lines(code)`` the c lines.

Verification
------------

tb/larvet_ctrl_bench.py drives the RTL and the reference side by side and compares every output and the integral after each rising edge. The plant is model/plant.py with a band table of fifteen headers, a coarse step of 3.5%, a fine step of 0.08% and a 27 ps TDC LSB. Header h runs at 265 MHz times its segments' width over that of header 1 (40, 56, 96 and 192 um) to the power 0.767 at coarse 8 and fine 64, which puts header 9 at 1020 MHz and header 15 at 1503 MHz, and headers 4, 8 and 12 run 0.3% slower than 3, 7 and 11. The plant does not follow the trim. The bench presents each code after the rising edge, replaces it with a random code after the capture edge, and shows the held divider's own code in the skipped slot. The cases are in tb/larvet_ctrl_cases.py and the parameters and case lists in tests/cases/logic.json. Every case but one runs with that file's short waits and windows, and lock_step_at_shipped_parameters runs on a build of its own with the RTL's defaults.

======================================  ============================================================================
Case                                    Checks
======================================  ============================================================================
register_port                           every field read back, broadcast writes, entries kept through en, cleared by rst_n
trim_rule_picks_each_code               header 9 in each code's region and 2% either side of each threshold, one count, trim held through the wait for vbp and reset by en
trim_falls_back_on_a_dead_ring          no divided edge: TRIM_TRIES counts, then code 1; a ring that starts on the second count is counted there
warm_start_locks                        restored entries, request, lock, four-phase handshake
cold_start_one_mode                     band search, step counts and gains against the plant's own, then lock
mode_changes_relock                     eight changes, two-step header change, phase within 200 ps in 150 cycles
relock_from_shifted_codes               codes 0.25% off in either direction
request_during_change                   a second request waits for the first
lock_lost_fast_and_slow                 6% step either way after lock, re-armed by the next request
enable_and_reset_dropped                en and rst_n dropped while locked
cal_fail_on_frozen_tdc                  a TDC that never moves
cal_fail_outside_fourfold               a TDC LSB five times nominal
calibration_keeps_a_large_fine_step     a TDC LSB 1/1.35 of nominal, gains within 10% of the plant's own
range_fail_beyond_the_bands             a band table at 0.3 of nominal in mode 8, header 15 kept
band_search_keeps_the_roomier_header    header 2 at 1.6 times header 1, mode 4 kept two codes from header 1's end, then lock
band_search_crosses_a_falling_seam      mode 4 searched from header 9 past headers 8 and 7, kept below header 7, then lock
range_fail_below_the_lowest_header      a band table at twice nominal in mode 0, header 1 kept
drift_across_temperature                5.5% drift from −40 to 125 C in mode 8, coarse hops, no lock_lost
stored_cold_loaded_hot                  three modes stored at −40 C loaded at 125 C
gain_tracking_rescales                  ratio within 10% of a G/Δ grown by 1.3, carried into the next mode
lock_step_at_shipped_parameters         the RTL's own parameters: trim, mode 8's cold start, lock, and a change to mode 0
======================================  ============================================================================

Every case after the first lock also checks that no oscillator period is shorter than 1/(1.02 f) of the running target. The logic bench (bench/logic.py) runs these cases and the reset test and prints cases, failures and unknown_outputs. The reset test (tb/larvet_ctrl_reset_tb.sv) holds rst_n low with every input unknown, releases it with clk_div still unknown, samples every output after each clock edge through the bias wait, every trim count and the wait for vbp, and prints unknown_outputs. It stops with an error if the bias wait is not BIAS_CYCLES + 2 edges, or if the trim is not the reset code after its counts, none of which reads an edge. ``python3 -m pytest -q tests/test_controller.py`` runs the same cases, the reset test, a Yosys synthesis with ``check -assert`` and the d_cosim smoke deck (bench/cosim/smoke.sp).

Bench harness
-------------

bench/cosim/larvet_ctrl_warm.sv is test-harness code for the transistor loop bench. Its parameters are MODE, HDR, C, FINE, KP, KI, the trim code TRIM (1 by default), the waits BIAS_CYCLES, HEADER_CYCLES and REALIGN_CYCLES (2, 1 and 2 by default, and 0 in the loop bench), and TRIM_TRIES and TRIM_CYCLES (0 by default, so that no trim count runs). en and the request for MODE are high from reset, and from the first edge that the controller takes it writes the valid word 0 and then fine, Kp and Ki into all nine entries. Its ports are clk_ref, rst_n, tdc_q and clk_div in, and bias_en, trim, hdr, c, fb, fu, ndiv, div_rst, locked, lock_lost and lock_fail out. trim is TRIM throughout, since the harness stands for a part whose trim was set at its own cold start. Until div_rst first falls with ndiv set, hdr, c, fb, fu and ndiv show the parameters, so the analog bench starts at its operating point. d_cosim needs a falling edge on rst_n after time zero, because a reset held low from the start never acts. With waits of 0 and no trim count, div_rst falls on the 15th REF edge after rst_n rises, and tests/test_loop.py checks the harness edge by edge against its Python copy in the loop bench.
