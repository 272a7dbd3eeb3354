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
     - The gains are α = 0.14 and β = α²/8 with two cycles of latency since T3. The model bench's rows bandwidth_min, bandwidth_max and peaking read every mode after the controller reference's own calibration, and the bandwidth measure's unit tests read 2.10 MHz and 0.90 dB for these gains and 2.06 MHz and 0.82 dB for α = 0.165 with one cycle.
   * - R2
     - serious
     - Fine rounding and a 40 to 70 ps TDC LSB without dither make the locked loop limit-cycle near ±40 ps, about 21 ps rms at tt against 15 ps.
     - A first-order ΣΔ on the fraction of the fine code, single-inverter TDC stages with an LSB of at most 45 ps, and jitter taken from a time-domain run of the quantised model.
     - The ΣΔ is in the RTL and its unit test checks the mean code. The tdc bench prints the LSB at every corner. The model bench's jitter row runs the quantised model with device noise in every mode, and misses (listed in signoff/pending).
   * - R3
     - serious
     - A beta multiplier on a negative-tc resistor makes the fixed-code frequency at ss near twice that at tt, and 1.3 GHz × 0.7 × 0.85 misses 800 MHz.
     - The bias resistor's temperature coefficient is chosen for a fixed-code spread of ±20%, and the schematic range at tt spans at most 320 MHz to at least 1.3 GHz.
     - The bias bench prints the header current and the fixed-code frequency spread from −40 to 125 C at every corner, which at ss includes the slow-cold crossing (5.5% at worst). At the crossings (doc/crossings.rst) the spread reads 15.4% at ff, 125 C and 1.71 V and 24.6% with ff transistors and high resistors and capacitors, which misses and is listed in signoff/pending. The dco rows run at every corner. The dco bench has not been run at the crossings.
   * - R4
     - serious
     - One 7-bit index over binary header and coarse codes cannot be monotonic, so a binary search settles on a wrong band.
     - A two-level search, header first and coarse second, with overlap required within a header and between adjacent headers' spans.
     - The dco bench prints overlap and monotonicity per header at every corner. The controller's band search is two-level, and the logic bench's cases cold_start_one_mode, band_search_keeps_the_roomier_header and the two range_fail cases run it.
   * - R5
     - serious
     - The whole band table at both fine ends is 256 operating points, 50 to 100 CPU minutes a corner.
     - One dco transient per header code, run side by side, and only the operating points that each bench needs.
     - The dco bench runs one transient a header, three at a time. The model bench fits each header from three coarse codes and the fine points of one coarse code, and the loop bench fits mode 8's header alone in full. The CPU minutes of each bench are recorded in the README.
   * - R6
     - serious
     - Calibration with only the integral frozen leaves a type-I loop, so the count difference reads zero and cal_fail sets in every mode.
     - The loop is opened completely, fine is stepped by one or two codes, and the TDC ramp across 14 LSB is timed.
     - The controller's gain calibration, with the logic bench's cases cold_start_one_mode, cal_fail_on_frozen_tdc, cal_fail_outside_fourfold and calibration_keeps_a_large_fine_step.
   * - R7
     - serious
     - The divided edge lands one to three DCO periods late after a mode change, relock at 400 MHz exceeds 3 us, and lock_lost fires on every change.
     - The divider is preloaded with N − L, DIV is high for about half its period, lock_lost is armed only after locked, and a pull-in time-out sets lock_fail.
     - The div bench prints the release latency. The loop bench releases the divider through the controller's div_rst and reads the first divided edge. The RTL unit tests check that lock_lost stays low before lock. The model bench's relock row sweeps the 72 changes at three realignment phases, and misses (listed in signoff/pending).
   * - R8
     - serious
     - Temperature drift rails the fine range within a few tens of degrees, and lock_lost then restarts band search on the running tile clock.
     - In-lock coarse hops with a measured fine offset, one drift term for every stored mode, and no band search while locked.
     - The logic bench's cases drift_across_temperature and stored_cold_loaded_hot, and the model bench's rows drift_room and drift_residual, which miss (listed in signoff/pending).
   * - R9
     - serious
     - Across a header change the banks switch at once while vring and vbp settle slowly, so the frequency can overshoot both modes.
     - Header segments are switched in their drains with gates on vbp, and codes are applied in two steps.
     - The ring steers its header segments' currents (T5, P3), and the controller loads every bank line during a header change before it applies the new codes. The logic bench's case mode_changes_relock runs the two-step change, and the model bench prints overshoot_ratio over the 72 changes.
   * - R10
     - serious
     - The range rows were run on the schematic of a ring that extracts at about 0.53 of it, and the layout fault had no check to fail.
     - The drawn ring gets its layout key, so every bench simulates it extracted, and its own configuration runs DRC, LVS and extraction.
     - The ring is not drawn yet (ring_layout and ring_top_band in signoff/pending).
   * - R11
     - moderate
     - A floor-type code leaves half an LSB of offset, a signed mean can cancel a limit cycle, and a negative value fails a lone maximum by sign.
     - A replica of eight and a half stages, matched start and stop buffers, and the static error taken as the mean of \|τ\| at the TDC pins.
     - Unit tests of the measure (a constant −50 ps reads 50, ±100 ps alternating reads 100) exist. The tdc bench prints the offset of the code's zero. The static_phase_error row runs at every corner.
   * - R12
     - moderate
     - Band search at N = 16 leaves up to ±3% of fine, and a target beyond the table repeats the search forever.
     - A fine search by counting at N = 8 + m over 1024 cycles, bounded retries and range_fail.
     - The controller's fine search, with the logic bench's cases range_fail_beyond_the_bands and range_fail_below_the_lowest_header.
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
     - The drift term is carried into every stored mode's coarse and fine codes (doc/controller.rst), and the logic bench's case of a mode stored cold and loaded hot passes. The model's relock and drift_residual rows store codes at one extreme and load them at the other; both miss and are listed in signoff/pending.
   * - S2
     - serious
     - A coarse hop through a binary carry (0111 to 1000) unloads three lines and loads a fourth, and a skew of 200 ps between them shortens one period by about 5%.
     - Drive the coarse bank with unary lines straight from flip-flops, so that a hop switches one line.
     - Fifteen unary coarse lines driven as a thermometer from the controller's flip-flops. Row hop_period on the hop bench (transistors) reads the shortest output period through a one-line hop with its fine jump, both ways, and the logic bench checks every period in its drift case.
   * - S3
     - serious
     - A mode stored at the fastest coarse code of a header has no room to follow the ring as it warms, so drift tracking runs out of bands although the next header covers the target.
     - Overlap header spans enough for the full temperature and supply drift, have the band search choose a header with room, and add a row for the remaining room.
     - The band search tries the neighbouring header while the coarse code is within BAND_MARGIN of an end and keeps the header that leaves the most coarse codes on its nearer side (logic bench case band_search_keeps_the_roomier_header). The model's drift_room row misses and is listed in signoff/pending.
   * - S4
     - serious
     - Switching a header segment in its drain couples charge into vbp behind its 100 kHz filter, which recovers in about 1.6 us while the sequencer waits only for vring.
     - Measure the frequency transient of each header change on transistors and replay it in the relock run, or bypass the filter resistor during the change.
     - Covered by T5 below: rows header_settling and header_settling_cold on the hdrstep bench. The measured transient is not yet replayed in the model's relock run (listed in signoff/pending).
   * - S5
     - serious
     - Gains calibrated at −40 C with a −15% error fall to about 0.71 of nominal at 125 C, and the bandwidth falls below 1.5 MHz.
     - Track G/Δ while locked and rescale the stored gains, and add a bandwidth figure for calibration at one extreme and operation at the other.
     - Gain tracking by sparse open-loop ramps in the controller, with the logic bench's tracking case, and the model rows bandwidth_cross_min and bandwidth_cross_max, which miss and are listed.
   * - S6
     - moderate
     - With a 1 ns step and a TDC window of about ±216 ps, both loops slew at the same rate, so the 20% agreement limit passes with the TDC LSB wrong by a factor of two.
     - Add a second step of about 6 LSB from lock, inside the window, and report the worse of the two, each as a share of its own step.
     - The loop bench's transistor run of 60 REF cycles started in lock with a step of about 6 LSB, compared with the model fitted in the same run (row model_agreement). It is met at ss and ff and missed at tt, where a phase kick at the fine bank's middle carry is not in the model (doc/failures/loop-fine-carry-kick.rst, listed in signoff/pending).

Review of the first loop
------------------------

The first loop was read as at a design review after it had locked on transistors at tt and ss. The rows below are the cases of that review that this release closes.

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
   * - T3
     - serious
     - The PI update in the half cycle after the falling-edge capture missed timing at the slow corner by about 14 ns.
     - Products registered on the next rising edge, so the loop has two REF cycles of latency, with α = 0.14 and β = α²/8 in the RTL, the reference and the model.
     - The model's bandwidth unit test with two cycles of latency (2.10 MHz, 0.90 dB). The flow rows with a 5% derate are not built yet and are listed in signoff/pending.
   * - T4
     - serious
     - The loop bench set its gains from the band's mean step and ended 20 cycles after lock, with the phase still creeping.
     - Codes and gains from the controller reference's own cold start on the model fitted in the same run, and a settle criterion of two successive 32-cycle means within 0.2 LSB.
     - Rows lock_typical, lock and static_phase_error on the loop bench, in the specification's two-run form, met at tt, ss and ff since the block benches carry the top's wiring and the pull-in ignores a one-code difference (doc/failures/loop-ss-code-offset.rst).
   * - T6
     - moderate
     - The cocotb harness held the TDC code for the whole cycle and put e = 0 in the skipped release slot, and loss of lock was tested only on a slow DCO.
     - The harness changes the code after the capture edge and presents the held divider's real code in the skipped slot, and a fast-DCO case was added.
     - Rows logic_cases, logic_bench and logic_reset on the logic bench, and the planted fault integral_sign, which the logic bench catches.
   * - T7
     - moderate
     - A missing corner variable silently became tt (1.8 V, 25 C) in the benches' run module, an unknown corner took ff's speed bound in the dco bench, and the phase measure passed with both edges swapped because both test clocks had equal duty.
     - A missing, unknown or garbled corner raises, as does a corner missing from a table keyed by corner name. The phase measure's test clocks have duty cycles of 30% and 70%.
     - Unit tests test_missing_corner_variable_fails, test_unknown_or_garbled_corner_fails, test_per_corner_takes_only_its_own_entry, test_corner_tables_hold_every_corner and test_unknown_corner_takes_no_other_corners_bound. The phase tests fail when the measure reads falling edges.
   * - T9
     - moderate
     - The duty cycle sat at 52.4% at ff with a sigma near 1.2% at tt, so a part at 3 sigma at ff was near 56%.
     - A restorer of low-Vt devices with eight times the area, whose trip point drifts half as much over the corners, and a first taper stage of twice the width.
     - Rows duty_cycle (20 samples at tt, 48.9 to 49.9%) and duty_cycle_corners (49.7, 49.9 and 49.8%). The duty bench was run once outside CI with 20 samples at ff (``--corner ff --samples 20``), where 8 samples read 48.3 to 50.3% and 12 found no code at 800 MHz because of the ring's cold fine bank.
   * - T5
     - serious
     - Switching a header segment in its drain moves its gate charge onto vbp. The hdrstep bench measured 43 fC and a rise of 25 mV on vbp for a step from header 7 to 1 at ss and −40 C, and the frequency was 5.4% off its settled value 0.5 us later.
     - Each segment's current is steered between vring and a dump node that a low-Vt follower holds near the rail of the top header, and the bias filter is sized for the charge that is left. The worst step reads 0.039% at 0.5 us (ss, 125 C, header 5 to 1).
     - Rows header_settling (every corner) and header_settling_cold (ss at −40 C) on the hdrstep bench.
   * - T8
     - moderate
     - Bias start-up was run only at the corner's own temperature, never at ss and −40 C.
     - The bias bench starts the bias at −40 C, 125 C and the corner's own temperature, and startup_ok is the worst of the three.
     - Row bias_startup at every corner. The start-up hold counter is the controller's part.

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - No.
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - P1
     - serious
     - After realignment DIV lands anywhere within a DCO period, so the first code is unsaturated in only 14 to 45% of changes.
     - The phase is slewed toward the window, the frequency error is taken from the first two unsaturated codes less the slew, and the divider is realigned once.
     - The logic bench's mode-change cases, and the model's relock and drift_residual rows, which miss and are listed.
   * - P2
     - serious
     - Correlating the TDC error with the ΣΔ error reads G/Δ at 0.06 to 0.19 of its value.
     - Sparse open-loop ramps of one code for six cycles, averaged over 256 ramps.
     - The tracker's unit test on a rounding, saturating TDC at 0.6 ps of noise a cycle, and the model rows bandwidth_cross_min and bandwidth_cross_max (listed).
   * - P5
     - serious
     - The benches with fault reruns, counted bottom-up, need 450 to 570 CPU-minutes against a 60-minute CI.
     - One header replay each way, a 60-cycle agreement step from lock, one prediction and one retune in the duty search, and the two-run form for lock.
     - The CPU minutes of each bench are recorded in the README from the CI run.
   * - P3
     - serious
     - Steering alone still moves charge, because the segments on vring go from triode at header 7 to saturation at header 1. With the dump node held near vring at header 1 (0.19 V above it), a step from 7 to 1 moved 20 fC at ss and 125 C and left the frequency 0.19% off at 0.5 us.
     - The dump follower runs at a higher current density than its level shift, so the dump node sits near the top header's rail and a steered segment's drain hardly moves. A step from 7 to 1 moves under 1 fC at every corner. The middle headers still hold up to 9.7 fC more than header 1 (ss, 125 C), so vbp carried about 10 pF behind a short filter. The cascoded bias now holds vbp on about 20 pF behind 221 kohm at tt and 25 C (a corner of 32 kHz, and 26 to 38 kHz at ss from -40 to 125 C with the resistor's temperature coefficient applied, doc/failures/xhigh-po-temperature.rst), which takes up such charge with a step of vbp under 0.1 mV.
     - Rows header_settling and header_settling_cold. The hdrstep bench steps 7 to 1 and the pair of headers whose held charges differ most, both ways, and prints that charge (charge_fc) and the step of vbp (vbp_step_mv).

Review of the calibrated loop
-----------------------------

The calibrated loop was read as at a design review, with short decks run at fixed codes across temperature and supply, the noise bench and the model's fit run at tt, and the controller mapped onto the slow standard-cell library and placed. Each case is fixed in the architecture. The last column says what this release holds for it, and a case whose fix belongs to later work says so.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - No.
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - U1
     - serious
     - At a fixed code the ring ran 1.76 times faster at 125 C than at -40 C at header 1 and 1.25 times at header 7, because the beta multiplier's current rose 1.57 times, and the old spread row read one middle code only.
     - A bias resistor whose effective coefficient holds the fixed-code max/min within 1.10 at every header, and a two-bit trim where the sheet spread needs one.
     - Row bias_spread, the bias bench's max/min at c 8, fine 64 at every header at every corner, with each header's spread at a held mirror current beside it. The cascoded bias with a metal 1 and local-interconnect resistor is built and misses at header 1, because a flatter current pushes the lowest band at ff past range_low (doc/failures/bias-flat-current.rst, three attempts in doc/attempts). The four-segment candidate with low-Vt ring stages reads 1.082, 1.124 and 1.087 (doc/attempts/bias_spread_5.txt), and with a two-bit trim of the resistor's level 1.069, 1.114 and 1.088 (doc/attempts/bias_spread_6.txt). Neither is carried into the ring or the bias. The model rows that cross temperature are run at every corner and listed.
   * - U2
     - serious
     - The beta multiplier carried 99.7% of the DCO's flicker FM through 0.9 um² mirror devices and a vbp pole near 1 MHz, which gave 44.7 ps at 400 MHz at tt.
     - Bias devices of several times the area and current, and a vbp filter with a low corner and a large capacitor.
     - The mirror devices are 144 um² and the NMOS pair five times its first area, and vbp is filtered with a corner of 32 kHz at tt. The noise bench runs at every corner, the jitter row reads its spectrum, and doc/phase_noise.rst gives the table of this release's run.
   * - U3
     - serious
     - The lowest code ran at 465 MHz at ff, 125 C, 1.71 V, so modes 0 to 2 took range_fail there.
     - The spread fix and a lower header current at the bottom (a fourth segment or more coarse load).
     - Row low_band_hot on the band bench at ff, 125 C, at 1.71 and 1.89 V. More coarse load was tried and spread header 1 at ss (doc/failures/bias-flat-current.rst). The first segment would have to shrink below 37.7 um, which opens a gap between the spans of headers 1 and 2, so three segments cannot reach both band ends and the fourth segment is needed (doc/attempts/low_band_hot_1.txt). A candidate of four segments with low-Vt ring stages reads 348.4 MHz at 1.89 V with every adjacent span overlapping (doc/attempts/low_band_hot_2.txt), and is not carried into the ring, because the controller, the model and the loop bench still drive three header bits.
   * - U4
     - serious
     - The top band at ss, -40 C, 1.71 V was 1267 MHz against 1.46 GHz, the header had 0.30 V across it at the top band, the frequency moved 81%/V with the supply at header 7, and the bias current rose 9% with no cascode.
     - At least 0.5 V across the header at the top band, a cascoded NMOS pair, and the spread fix.
     - The cascode and a 2 um mirror hold the bias current within about 2% from 1.71 to 1.89 V. Rows supply_pushing (bias bench), header_headroom, header_headroom_cold, top_band and top_band_cold (band bench) run at ss, both temperatures, and miss, because the header is still the first one (listed). A ring of low-Vt inverters with a larger header meets the headroom and the top band at both temperatures (0.512 V and 1327 MHz at -40 C), but raises the lowest band at ff to 482 MHz and parts the header spans, so it waits for the fourth segment (doc/attempts/header_headroom_1.txt, top_band_1.txt and supply_pushing_1.txt). The same ring with four header segments meets the headroom, the top band and the lowest band, and pushes 22.9, 19.9 and 30.2 %/V at tt, ss and ff (the second attempts in doc/attempts). It is not carried into the ring.
   * - U5
     - serious
     - The fine bank's binary MSB weighs 1.38 times the local step at ff, -40 C, which sets bandwidth_max at 3.645 MHz, and the same carry switches all seven lines.
     - A segmented fine bank of four binary groups and seven unary lines.
     - Built, with the decode in the loop filter's output flip-flops and eleven line weights in the model. Row bandwidth_max reads 2.34, 2.43 and 2.79 MHz at tt, ss and ff in the run of 41d2039 (model), where the binary bank gave 3.33 MHz at ff. Rows fine_dnl_cold and fine_dnl_hot on the fine_ends bench, every header at -40 and 125 C, read 0.032 and 0.028 LSB at tt, 0.170 and 0.184 LSB at ss and 0.176 and 0.110 LSB at ff, above the 0.1 LSB that the rows now hold at ss and ff, so both rows are listed. A model test toggles ΣΔ across three segment boundaries with a heavy unary line and keeps the shortest period at 1/(1.02 f) or above.
   * - U6
     - serious
     - Relock held at one temperature but failed after 10 C of drift, with one drift term for every header and a pull-in that captured only ±0.6 to 0.9%.
     - A frequency acquisition before the slew, the drift carried per header, and loads that may change header.
     - Controller work, not built. Row relock runs at every corner on the new bias and is listed.
   * - U7
     - serious
     - The controller failed setup by 34.5 ns at the slow corner after placement and repair.
     - One multiply a cycle outside the PI path, and the captured code registered again on the rising edge.
     - Not built. The flow bench and its rows are listed.
   * - U8
     - serious
     - The lock rows' settling run was the Python model, not the specification's deck with the TDC on transistors.
     - An ngspice settling deck with the TDC on transistors, the RTL in d_cosim and a behavioural oscillator.
     - Not built. The lock rows keep their two-run form.
   * - U9
     - serious
     - The RTL was held against its reference only with shortened windows.
     - A lock-step case at the shipped parameters.
     - Not built.
   * - U10
     - serious
     - The loss-of-lock case passed by accident, and the drift cases used a 5.5% spread.
     - A plant scale that clears the period table, and drift cases with the bias bench's spread.
     - Not built.
   * - U11
     - serious
     - The sign-off needed about 400 CPU-minutes.
     - A budget of 200 CPU-minutes with fault reruns.
     - Each bench's CPU at tt is in the README. The band-table points take three cycles at the slowest bound and the block runs drop the divider, which cuts the dco bench from 2978 to 770 CPU-seconds and the model bench from 2885 to about 1000 at tt. The loop bench measures round one only in the headers that its band search reads, starts the controller with no waits and moves the step run's REF edges inside that run instead of by a probe, which leaves one transistor run of 12 preset edges and 60 REF cycles (since cut to 12 preset edges 2.5 ns apart and 48 REF cycles, README, CPU). Its budget is still missed and listed (ci_minutes).
   * - U12
     - moderate
     - The planted short replica moved the TDC offset by 1.34 LSB at tt and would likely pass at ff.
     - A patch that shifts the offset by at least two LSB at every corner.
     - Not changed in this release. The fault tdc_short_replica is caught by tdc_offset.
   * - U13
     - moderate
     - The jitter run extended the 1/f³ fit past the vbp filter's roll-off.
     - The simulated slow spectrum.
     - The plant's slow noise follows the noise bench's simulated spectrum (doc/model.rst). Unit tests test_a_spectrum_past_a_filter_corner_is_followed and test_a_flicker_spectrum_gives_the_flicker_level.
   * - U14
     - moderate
     - The tuning plot showed the first ring, and failure notes held tables of older biases.
     - Views redrawn from the current design.
     - doc/tuning.png is drawn from this release's dco run and names it. The failure notes whose tables are of an older bias say which commit they were last revised at.

Review of the revision after the calibrated loop
------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - No.
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - Q1
     - serious
     - With a compensated bias some header has almost no temperature slope, so a drift term carried as a ratio of slopes divides by nearly zero.
     - Drift carried as a temperature estimate through each header's signed slope, and the bias bench printing each header's spread at a fixed current.
     - The bias bench prints f_ratio_fixed at every header and corner. The controller's drift estimate is not built.
   * - Q2
     - serious
     - Divided edges over 25 REF cycles resolve only 4%, so a load 2% off relocks in 2.9 to 5.6 us.
     - A Gray-coded DCO period counter, realignment after the frequency correction, and codes loaded slightly slow.
     - Not built.
   * - Q3
     - serious
     - Two cycles of latency put the ones count and both PI products in the half cycle after the capture.
     - e·Kp and e·Ki kept in registers for the 17 values of e.
     - Not built.
   * - Q4
     - serious
     - A fine DNL of 0.2 LSB is 20% of α at that code against a ±10% budget.
     - DNL at most 0.1 LSB at every header that holds a mode and both extremes, and tracking that skips carry steps.
     - Rows fine_dnl, fine_dnl_cold and fine_dnl_hot hold 0.1 LSB. The fine_ends bench runs every header at both extremes except those whose measured span lies above the modes (headers 4 to 7 at ff), and misses at ss and ff (listed). Tracking that skips carry steps is not built.
   * - Q5
     - serious
     - The dco bench, the transistor loop and the model fit alone exceed 200 CPU-minutes.
     - One transistor run of about 85 cycles, band-table points timed to 0.1%, and a budget per bench.
     - Each bench's CPU at tt is in the README. The budgets are missed and listed (ci_minutes).

Review of the reworked oscillator
---------------------------------

After the cascoded bias, its vbp filter and the segmented fine bank had landed, the bias, the ring, their benches and the four-segment candidate's records were read again, with the band bench run at ff, the jitter recomputed outside the model from the noise bench's spectra, and the loop bench rerun at ff with the transistor run read cycle by cycle.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - No.
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - V1
     - serious
     - The headroom rows ran at ss alone, while ff carries the low-resistance corner and runs the beta multiplier at 1.76 times tt's current, which put the top header in triode (0.38 to 0.48 V across it).
     - A two-bit trim of the bias resistor, chosen by the sequencer from a count at a reference code, so that ff runs with the most series resistance.
     - The trim is built (the controller's count at hdr 9, c 8, fine 64, and the bias's two sections). Row header_headroom_ff runs the band bench at ff at -40 and 125 C and at 1.71 and 1.89 V beside the ss rows, and misses at -40 C and 1.71 V (listed). A third trim section that only code 0 leaves in series meets it and is kept as a patch (header_headroom_ff_1).
   * - V2
     - serious
     - The DCO fit weighed every fine line at coarse 7 and checked itself on that same row, so it read -0.001% while it was 806 ppm fast at ff's stored code (2, 2, 59). With the deck's coarser time step that gave 887 ppm, and the 102% model agreement at ff.
     - Fine weights scaled with the coarse code from points at further coarse codes, a check code off every fitted row (mode 8's stored code), and the loop deck at the fit's time step with vring started at its running value.
     - The fit scales the fine weights with a quadratic in the coarse code from fine 127 at coarse 0 and 15 (model/fit.py), with a unit test on a ring with a known cross term. dco_check_error_pct is read at mode 8's stored code, moved off any fitted row. The loop deck runs at the fit's time step with vring started at its running value, and prints deck_error_pct. Row model_agreement at every corner.
   * - V3
     - moderate
     - The cycle after each fine change moved the phase about 6.6 ps against the step in the transistor run, which the model lacks.
     - A deck that switches a fine line in step with the ring, and the kick in the plant.
     - Not built. The kick of a fine line switched in step with the ring is neither measured nor in the plant (listed under oscillator_rework).
   * - V4
     - moderate
     - Jitter is set by quantisation, not device noise, while the documents explained the met row by the bias alone.
     - Jitter given by source (device noise, TDC, ΣΔ) with the seed spread and the reference taken as noiseless.
     - The noise bench runs the loop model on its own spectra at 400 MHz and prints the jitter by source (device noise of ring, header and bias; TDC; ΣΔ) and the spread over four seeds, with the reference noiseless (doc/phase_noise.rst). Row noise_jitter; its unit tests give known answers for white FM and for the ΣΔ alone.
   * - V5
     - moderate
     - ngspice drops the xhigh_po body's temperature coefficient, so the vbp filter held 221 kohm over temperature, and the comments gave values that simulation does not.
     - The coefficient carried by each xhigh_po instance's length at the deck's temperature, and comments with the simulated values.
     - The xhigh_po instances take their length from the deck's temperature (larvet_celsius), with a unit test that the resistance moves, and the comments give the simulated values (doc/failures/xhigh-po-temperature.rst). Row bias_startup at both extremes.
   * - V6
     - serious
     - The four-segment and trimmed candidates' figures cited commits that are not in the history.
     - A candidate is carried into the design or kept as a patch against a landed commit.
     - The trimmed candidate is carried into the ring and bias. The untrimmed candidate and the ff headroom candidate are kept as patches under doc/attempts that apply to commit ee9a715, and the records say which of their development commits are not in the history.
   * - V7
     - serious
     - The candidate's low headers overlap by only 1.05 to 1.11, which leaves a mode stored there about 4% of room.
     - Segment sizes judged by drift_room at every corner.
     - Row drift_room at tt, ss and ff on the carried ring (listed where it misses). The low headers' binary steps (1.4 and 1.7 in current) cannot give the room that the modes at tt and ff need, which the record of the attempts and the row's pending line state.
   * - V8
     - moderate
     - The bias's PMOS mirror is not cascoded, and its share of the supply pushing was not measured apart.
     - The pushing split into bias and header, and the mirror cascoded only if the bias carries most of it.
     - The bias bench prints mirror_pushing_pct_per_v beside the frequency's pushing: the mirror carries about 8 %/V of 20 to 25 %/V, so it is not cascoded. Row supply_pushing (listed).
   * - V9
     - moderate
     - The static phase error was read over the last 20 of 48 REF cycles while the PI zero still pulled in the fit's frequency offset.
     - The static phase error read only from a run whose two successive means agree within 0.2 LSB, with the test printed beside it.
     - The loop bench reads the static phase error only where the last two 20-cycle means of the transistor run agree within 0.2 LSB, and prints static_phase_settled and static_phase_drift_lsb beside it. Row static_phase_error at every corner (listed where the run does not settle).

Review of the TDC's sweep order
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - No.
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - W1
     - serious
     - Swept with the ones count falling, each flop leaned toward its last code through the master's keepers, 0.62 LSB under mismatch.
     - Master feedback through a pass gate from a driven node, and a buffered slave input.
     - Row tdc_dnl in both orders.
