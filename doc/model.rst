Sampled loop model
==================

The loop model advances the analog side of larvet one reference cycle at a time, with the TDC floor, the divider's edges and the controller's arithmetic exactly as the hardware has them. Its parameters are fitted at every corner to block simulations made in the same run by the model bench, and the specification's model rows (bandwidth, peaking, jitter, relock) and the project's drift rows come from it.

Plant
-----

model/plant.py holds the oscillator, the divider and the TDC. Plant.cycle(hdr, c, fine, ratio, div_rst) applies the codes from the present REF edge to the next one and returns a Cycle with the 16-bit TDC code taken at that edge, tau (the REF edge time less the nearest DIV rising edge, positive when DIV leads), the DIV rising edges inside the cycle and, when asked, every oscillator edge.

The oscillator period of a header is the ring's load over its header current, which the fit takes in the form

    T(hdr, c, fine) = p2·c² + p1·c + p0 + s(c)·(Σ w_k·line_k(fine) + q·fine²)

with the coarse polynomial, the eleven line weights, the bend q and the fine scale s(c) fitted for each header. line_k(fine) is the level of fine line k as the controller drives it: the binary groups fb0 to fb3 are the code's low four bits, and unary line fuk is high when the upper three bits exceed k. A line that is heavier or lighter than its weight shows up as a wrong local step at its carries, which is why the model keeps the lines apart. The bend is the ring's period bending with its load, which lines read alone from fine 0 would otherwise take into their weights. The coarse bank's load bends it as well, so the same fine load adds more or less period at each coarse code. The scale s(c) is a polynomial in c that is 1 at coarse 7, where the line weights are read. At ff in header 2, 59 fine codes add 80.06 ps of period at coarse 2 against 79.04 ps at coarse 7, and a fit without the scale is 806 ppm fast at (2, 2, 59). Every coefficient is interpolated linearly in temperature between the fit's two temperature points, and extrapolated beyond them.

The period is held for a whole REF cycle and divided by 1 + y, where y is the sum of the device noise and of the header-change transient. Device noise is fractional frequency noise with the one-sided density S_y(f) = h0 + S_slow(f), in which white FM is drawn once a cycle. The header transient is a table of fractional frequency error against time since the header step, one column for each direction, and it is left out when the parameters carry none.

The slow part is a sum of independent processes at corners f_c one octave apart from 1 kHz to 25 MHz, a first-order one and a second-order one (the same pole twice) at every corner, so that

    S_slow(f) = Σ (L1·H(f) + L2·H(f)²),   H(f) = (1 − p)² / (1 − 2p·cos(2πf·T_ref) + p²),   p = exp(−2π·f_c·T_ref)

where the sum runs over the corners, each with its own levels L1 and L2, and H is the power gain of a first-order section of unity gain at DC. When the parameters carry the simulated slow spectrum, the levels L1 and L2 are the non-negative least-squares fit of the relative error to that spectrum at eight points an octave from 1 kHz to 25 MHz. The spectrum is taken as straight in log-log between its points and along the slope of its last two points beyond either end. A second-order process falls as 1/f⁴, so the bias's flicker past the corner of the vbp filter (1/f³ in S_y) is followed, which first-order processes alone cannot do. When only a flicker level h−1 is given, the first-order levels are set for S_y = h−1/f and the second-order ones are zero. The processes start from their stationary distribution and are filtered 4096 cycles at a time, and set_noise changes their levels without restarting them.

The divider counts oscillator edges. Released on a REF edge, it gives its first rising edge ratio + release_offset edges after the first oscillator edge that follows the release, and every rising edge lags its oscillator edge by delay. DIV stays high for ratio // 2 oscillator cycles. The TDC reads DIV's level at sixteen moments spaced by the LSB around the REF edge, so a lead that has outlasted the high half reads as the falling edge's code, as in the circuit. With an ideal line the error is e = floor((tau + offset)/LSB), clipped to −8 and 8.

Parameters
----------

The parameters are a plain dictionary (JSON-friendly), which model/fit.py builds from block measurements.

=======================  ==============================================================================
Key                      Contents
=======================  ==============================================================================
reference_hz             REF frequency, 50 MHz
points                   a list of temperature points, each with temp, tdc_lsb (s), tdc_offset (s) and headers
points[].headers[hdr]    coarse (polynomial coefficients, highest power first, s), fine (eleven line weights, fb0 to fb3 then fu0 to fu6, s), bend (q, s, optional) and scale (s(c), highest power first, optional, 1 when absent)
div                      release_offset (whole oscillator edges past the ratio) and delay (s)
header_transient         optional: time (s), up and down (fractional frequency error)
noise                    optional: white (h0, 1/Hz), and either slow (frequency in Hz and density, the slow part's S_y in 1/Hz, as lists of one length) or flicker (h−1)
=======================  ==============================================================================

fit.dco_header solves the period form by least squares from three coarse codes at fine 0, at one coarse code fine 1, 2, 4, 8, 16, 32, 48, 64, 63 and 127, and fine 127 at coarse 0 and 15. The binary groups are fitted one by one. Each unary line puts six of its units on one stage and five on the other two, turning one stage a line, so lines three apart (fu0, fu3 and fu6, then fu1 and fu4, then fu2 and fu5) are the same circuit and share one weight. Fine 16, 32 and 48 set the three weights, 64 checks them, and 63 and 127 fix the bend. That is one point a header more than the seven bits of a binary bank needed. A weight for every line would take four more points a header and temperature, and in the schematic it would only repeat these three. The two points at fine 127 set a quadratic scale. The scale multiplies the other coefficients, so the fit searches its two coefficients and solves the rest by least squares at each step. With fine points at one coarse code alone the scale is left out. fit.divider turns the divider bench's release latency at N = 16 into release_offset and delay. The TDC offset is half an LSB less the centre of the middle code that the tdc bench's transfer reads, so that the model's thresholds sit where the circuit's do.

Loop runs
---------

model/sampled.py runs the plant against the controller's bit-exact reference in model/controller.py. sampled.run(plant, control, cycles) calls the controller once a REF rising edge with the code that the falling edge before it captured and the number of DIV edges since the previous rising edge, and feeds the returned codes to the plant for the next cycle. The adapter hides the controller's form. Reference drives the PI-only controller from preset codes, releases the divider after two cycles and starts the filter on the first code taken after the release, which gives one cycle of latency. Sequenced drives the whole controller, which sets every code, the ratio and div_rst itself and carries two cycles of latency. sampled.adapter picks the one that fits the reference in use.

The model bench drives the whole controller through switching.Session, so the band search, the calibration, gain tracking and every mode change are the controller's own. sampled.calibrate (the loop open, fine moved by two codes, the REF cycles counted while the error crosses 14 LSB) and sampled.ramps (the filter held, fine one code above the integral without the proportional path, six cycles after every 58 of closed loop) remain for the PI-only reference and for checking the controller's readings against the plant.

Measures
--------

model/measure.py gives the figures, each from a series or a set of gains.

==========================  ======================================================================================
Function                    Result
==========================  ======================================================================================
response(α, β, latency)     closed-loop −3 dB bandwidth (Hz) and jitter-transfer peaking (dB) of L(z) = z^−d (α + β/(1 − z^−1)) / (z − 1)
integrated_jitter(tau)      rms of a once-a-cycle phase series from 10 kHz to 25 MHz (Hann periodogram, linear trend removed)
relock_time(tau)            time until the phase stays within 200 ps of its final value, the mean of the last 32 cycles
track_gain(ramps, step)     G/Δ from the mean slope of six-cycle ramps, leaving out ramps that saturate
drift_room(...)             the nearer side of a header's reach over the spread from −40 to 125 C plus one coarse step
least, largest              the worst entry of a table, with its key
==========================  ======================================================================================

With α = 0.14, β = α²/8 and two cycles of latency the loop has 2.10 MHz and 0.90 dB, and with α = 0.165 and one cycle 2.06 MHz and 0.82 dB. Every measure raises ValueError on a garbled, short or non-finite input.

model/modes.py holds the mode table on a fitted plant: the band search's choice of code (among the headers that reach the target, the one with the most coarse codes on either side), the code that drift tracking reaches at another temperature, G/Δ at every fine code that drift reaches (codes 4 to 123), the drift room and the drift residual of a mode change.

Model bench
-----------

bench/model.py is the command bench model. At its corner's process and supply it simulates, at the corner's temperature and at the other extreme (125 C for tt and ff, −40 C for ss):

=====================  =============================================================  =============
Run                    Points                                                         Temperatures
=====================  =============================================================  =============
oscillator             every header: coarse 0, 7 and 15 at fine 0, fine 1, 2, 4, 8,    own
                       16, 32, 48, 64, 63 and 127 at coarse 7, and fine 127 at
                       coarse 0 and 15, one transient a header
oscillator             the check code, after the loop figures                         own
oscillator             every header: coarse 0, 7 and 15 at fine 0                      other
TDC                    the tdc bench's vernier sweep, bisected twice at the flops      both
                       that set the LSB and the offset
divider                release at N = 16, 800 MHz                                      own
=====================  =============================================================  =============

At the other extreme the fine weights and bend are those of the own temperature scaled with the header's period, because the bank's load change is fixed while the header current moves, and the fine scale is kept. The LSB is the span of the outer two flop thresholds over 15 codes and the offset is set by the middle two, so the TDC sweep covers the corner's own span first (the rest of the tdc bench's grid only where a flop has not switched inside it) and each bisection round runs only the flops that can hold those four ranks, with any flop whose bracket overlaps theirs. It reads the same LSB and offset as the whole sweep in 35 cycles instead of 71 at tt. Each transient begins with a copy of its first code, read and dropped, because vring is still settling from the operating point through that code's window (doc/failures/model-fine-carry.rst).

Only the headers whose span holds a mode's target at either temperature extreme are fitted in full (2 to 9 at tt, 3 to 14 at ss and 1 to 5 at ff). Every other header is run at coarse 0, 7 and 15 at fine 0, at (8, 64), where the band search counts each header that it walks through and the trim rule counts header 9, and at (15, 127). Its fit meets those points, with one unit weight for the bank and a bend through (8, 64) and (15, 127), and the plant runs it at those codes alone. Each of its codes waits 4 to 6 ns and is read over one period at the band table's time step, set 1.3 times finer at the other extreme, which reads the ends of its span to the 0.1 % that they need. Moved by 0.1 % either way at both temperatures, these headers leave every figure of the fitted parameters of the .ci/run of commit 9b92954 unchanged at tt, ss and ff.

It prints the following figures, all from the sampled model.

======================  =====================================================================================
Figure                  Meaning
======================  =====================================================================================
bw_min_mhz, bw_max_mhz  least and greatest bandwidth over the nine modes and every fine code that drift reaches, with the calibrated gains
peaking_db              greatest peaking over the same
bw_cross_min_mhz,       the same with gains calibrated at one extreme, rescaled by 256 tracking ramps and run at the other, both ways
bw_cross_max_mhz
drift_room_ratio        least drift room over the modes (1 is exactly enough)
drift_residual_pct      largest frequency error of a loaded mode over the 72 changes, stored at one extreme and run at the other, with a code past the stored header's reach held at that header's end as the controller holds it
jitter_ps               worst mode's integrated jitter with simulated device noise, printed only when the project's noise estimate runs in the same bench
relock_us               worst relock over the 72 changes at three realigned phases, or the 400-cycle window (8 us) when a change had not settled by its end
relock_settled_us,      the worst relock of the changes that settled, and the count of those that did not
relock_unsettled
trim_code_ok            1 when the trim rule, applied to the fitted frequency at (9, 8, 64) at both temperatures, picks the corner's trim code, with the counts and codes as trim_count_own, trim_code_own, trim_count_other and trim_code_other. The fit runs at the corner's trim code, where the controller counts at code 1, so the figure is indicative and no row gates it
dco_check_error_pct     the fit's error at mode 8's stored code, moved off every fitted row (to coarse 8 from coarse 7, to fine 1 from fine 0, to fine 126 from 127 at coarse 0 and 15), in a deck of its own
======================  =====================================================================================

A figure that cannot be computed (a fine step of the wrong sign, a loop that never locks) is left out and its reason is printed, so that its row fails as not measured while the other rows are still judged. A failed simulation or fit ends the bench with exit status 1.

When model/controller.py is the whole controller, the bench runs it instead of the emulated steps. A cold start at the corner's temperature, with mode 8 requested, gives the stored codes and gains for the bandwidth figures. For each temperature extreme a second cold start in mode 8 stores every mode there, the temperature is ramped to the other extreme over 20000 REF cycles, tracking runs its 256 ramps (every 128 cycles instead of 65536, so that the run stays short), the controller is moved to mode 0, and then every one of the 72 mode changes is made in one tour at each of three realigned phases (0.1, 0.5 and 0.9 of an oscillator period). Each change runs 400 REF cycles from the request. When a change has not settled by the end of its window, relock_us reads the window's length, a lower bound, and the changes that did not settle are listed. It also prints overshoot_ratio (the highest cycle frequency against the larger target) and the cross-temperature bandwidth from the gains that the controller holds after each load, the latter only when every load has a local gain.

The header-change transient is not replayed yet. The header-step bench on transistors gives settling figures but no table of frequency error against time that the plant could take, so the parameters carry none and the relock figure leaves it out.

Device noise comes from bench/noise.py's estimate() in the same run, at the stored codes of mode 8 and mode 0 (near 800 and 400 MHz). As in the oscillator runs, the divider's clock input (4 fF) stands in for the divider, which cuts the noise runs' CPU by about 60% and moved jitter_ps at tt from 9.168 to 9.214 ps (signoff sim runs of commits a64f190 and 2376fdc). The white FM coefficient a of each becomes h0 = a/f0², and noise.slow_frequency_noise() gives the slow part summed over the sources as S_y(f) = S_slow(f)·f²/f0² at the bench's own frequencies (two a decade from 1 kHz to 31.6 MHz). Each mode takes h0 and S_y, point by point, interpolated linearly in frequency between the two estimates at its target, and the plant follows that spectrum as described under Plant. The noise bench's fit b of S_φ = b/f³ does not enter the jitter, because carried past the roll-off of the vbp filter it overstates the jitter of a wide loop. Every mode then runs 32768 locked REF cycles of the quantised loop with that noise, and jitter_ps is the worst mode's phase integrated from 10 kHz to 25 MHz. It is an estimate from simulated sensitivities and device noise, with a noiseless reference.

Results
-------

On the four-segment ring
~~~~~~~~~~~~~~~~~~~~~~~~

Each column is one run of ``signoff sim signoff/larvet.toml model --corner <corner> --out build/dev/model_<corner>`` with MODEL_PARALLEL=1, on the schematic with the bias trim at the corner's code, on commit b4bd539 at tt, 923df6c at ss and f9836b3 at ff. The tt run predates the temperature coefficient that the xhigh_po resistors now carry, which leaves 25 C as it was and moves only the 125 C point. Every loop figure is from the sampled model, and the jitter is an estimate from simulated sensitivities and device noise.

=====================  ==============  ==============  ==============  ===========
Figure                 tt (25 C)       ss (125 C)      ff (-40 C)      Limit
=====================  ==============  ==============  ==============  ===========
bw_min_mhz             1.876           1.246           1.903           1.5 or more
bw_max_mhz             2.213           2.488           2.729           3.0 or less
peaking_db             0.940           1.142           0.935           2.0 or less
relock_us              8 (window)      8 (window)      8 (window)      3.0 or less
relock_unsettled       429             421             427
relock_settled_us      0.88            3.98            0.68
jitter_ps (estimate)   9.03            10.38           8.42            15 or less
drift_room_ratio       0.416           1.788           0.170           1 or more
drift_residual_pct     3.94            5.57            4.19            0.25 or less
bw_cross_min_mhz       0.868           0.835           0.860           1.5 or more
bw_cross_max_mhz       5.91            5.79            5.95            3.0 or less
overshoot_ratio        1.93            1.95            1.88
mode 8 stored at       (6, 5, 75)      (10, 8, 56)     (4, 7, 59)
dco_check_error_pct    -0.0047         0.0051          0.0018          0.02 or less
trim_code_ok           1 (1314, 1295)  1 (970, 955)    1 (1897, 1816)
CPU (s)                1247            1202            1380
=====================  ==============  ==============  ==============  ===========

The check code is mode 8's stored code, moved to coarse 8 at ff, where it lay on coarse 7. The counts beside trim_code_ok are the trim rule's at the corner's own temperature and at the other extreme. The least bandwidth at ss is mode 0's, stored at (4, 7, 68), where the fit's fine step at the carries into the unary lines is 20 to 30 % below the step elsewhere, because a unary line of that fit weighs 1.4 % less than sixteen binary units. Every mode is stored without cal_fail or range_fail at ss.

On the release's ring
~~~~~~~~~~~~~~~~~~~~~

Each column is one run of ``signoff sim signoff/larvet.toml model --corner <corner>`` on a clean clone of commit 0d76f04, on the schematic netlists, at the corner's own temperature with the other extreme as the second fit point. Every loop figure is from the sampled model. Commit 42817a5 makes the model's Python 3.4 times faster, and on these runs' fitted parameters every figure comes out the same.

=====================  ==========  ==========  ==========  ===========
Figure                 tt (25 C)   ss (125 C)  ff (-40 C)  Limit
=====================  ==========  ==========  ==========  ===========
bw_min_mhz             1.90        1.61        1.95        1.5 or more
bw_max_mhz             2.30        2.81        3.65        3.0 or less
peaking_db             0.93        1.01        0.92        2.0 or less
relock_us              8 (window)  8 (window)  8 (window)  3.0 or less
relock_unsettled       432         432         432
jitter_ps (estimate)   44.0        35.2        48.9        15 or less
drift_room_ratio       0.063       0.137       0.127       1 or more
drift_residual_pct     42.5        40.8        50.2        0.25 or less
bw_cross_min_mhz       0.99        0.76        none        1.5 or more
bw_cross_max_mhz       7.68        8.13        none        3.0 or less
overshoot_ratio        1.27        1.63        1.59
dco_check_error_pct    0.000       -0.001      0.000
CPU (s)                2042        2138        2918
=====================  ==========  ==========  ==========  ===========

Every mode is stored without range_fail at every corner. The bandwidth and peaking rows are met at tt and ss, and at ff the greatest bandwidth is 3.65 MHz, because the local fine step over the codes that drift reaches varies more than the gain budget allows. Every row that crosses temperature fails on the ring's drift room (doc/failures/model-drift-room.rst). None of the 432 mode changes settles within 200 ps in its 400-cycle window, gain tracking never completes its ramps because lock is lost in the temperature ramp, and at ff 9 of the 432 loads are unstable on the gains they carry, so the cross-temperature bandwidth is not printed there (the other 423 read 0.83 to 8.06 MHz). At ff and 125 C modes 0 to 2 lie below every header, and the drift residual stores them at header 1's slow end.

These runs took the slow noise as h−1/f from the noise bench's fit, before the plant followed the simulated spectrum. The jitter estimate is set by flicker FM. In the tt run of commit 6067562 the noise bench gave h−1 = 1.42e-8 at mode 8's code (800.1 MHz) and 1.69e-8 at mode 0's (400.1 MHz), with h0 of 1.21e-16 and 4.83e-16 /Hz. In a development run on that fit, modes 8 and 2 read about 5.5 ps with the noise removed and 30 ps with the flicker alone, so the TDC's quantisation adds little and the loop's 1 to 2 MHz leaves the flicker of the bias and header too much room. The bench takes 34 to 44 CPU-minutes a corner in the runs above, of which the oscillator decks at both temperatures take about 25 and the two noise estimates about 5.
