Oscillator phase noise and loop jitter
======================================

ngspice has no periodic noise analysis and its devices are silent in transient, so the open-loop phase noise of the DCO and the jitter of the locked loop are estimates from simulated sensitivities and device noise. The noise bench (``bench/noise.py``, bench ``noise`` in signoff/larvet.toml) makes both at the run's corner. It simulates the bias (with the trim at the corner's code), the ring and the output buffer as transistors, with the divider's clock input (4 fF) in place of the divider, at one code near 800 MHz and one near 400 MHz. It then runs the sampled loop model on the estimate near 400 MHz, the worst mode, and prints the integrated jitter from 10 kHz to 25 MHz. The reference is taken as noiseless in every jitter figure. Every figure in this page is an estimate of that kind, and the bench names the open-loop ones ``*_est_*`` and the loop ones ``loop_*``.

Code choice
-----------

The header is the one whose frequency at coarse 8 and fine 64 lies nearest each target. Headers 4, 8 and 12 carry the current of 3, 7 and 11, so they are left out of that sweep. The coarse code is then taken from a line through the period at coarse 0 and 15 of that header, at fine 64. These runs settle for 5 ns and read over 30 ns, because the kick runs measure the chosen code's own frequency.

Sensitivity
-----------

The impulse sensitivity of each ring node (osc, r1, r2) and of vring is read from charge kicks in one transient. A bench current source puts a triangle of 4 fC (20 ps wide) into a node, six times on each ring node at golden-ratio phases of the cycle and twice on vring, and each kick's settled shift is the mean delay of the osc edges between 1.5 cycles after it (3 cycles for vring) and the next kick, against a run whose sources carry zero current but the same breakpoints. Edge times come from a cubic through the four samples around each crossing. The kick runs take 100 steps a cycle of the code's own frequency, because at 50 steps the ring ran 4% fast at 400 MHz and single kicks moved by half from one run to the next.

A third run repeats the kicks at −8 fC. In narrow parts of the cycle, where the sensitivity changes sign, the shift of a kick holds a large term in the square of its charge, so that +4 fC and −8 fC can differ by a factor of two per coulomb. The sensitivity is therefore taken as (2 r₁ + r₂) / 3 from the two readings r₁ and r₂ per coulomb, which cancels that term. The rms difference of the two readings, as a share of their rms, is printed as ``kick_mismatch``, and above 0.5 the bench fails.

The sensitivity is h(x) = −2π f0 Δt / q in rad/C, with x the phase from the rising edge of osc at mid-swing.

Noise sources
-------------

Ten states evenly spread over the last whole cycle of the run without kicks are taken, where vring and vbp have settled furthest. In each, osc, r1, r2, vring and the restorer's input (xbuf.x) are held at their transient values through noiseless 1 Ω resistors, and ``.noise`` (default sparse solver) reads the voltage at each of the four ring nodes in turn, so each device's current noise density at that node is the output density divided by 1 Ω squared. The density at 100 MHz is taken as the device's white (thermal) floor, and what lies above it at lower frequencies as its slow part, which is flicker noise and, for the bias, noise that the vbp filter has already shaped. A negative or non-finite density fails the bench.

Devices are grouped by block:

==================  ==========================================================================================
Group               Devices
==================  ==========================================================================================
ring                the three stages, the vring decoupling and the coarse and fine banks
header and bias     the four header segments, their switches, the dump path (mpd, mrl, rl, mrf) and the switch drivers, and the whole bias with its trim switches
buffer              the output restorer and the tapered buffer
==================  ==========================================================================================

The code drivers' source resistors belong to the testbench and are left out. The restorer's own timing noise is read separately, with x held where y crosses mid-supply and y free: its white output variance divided by the slope of y gives an edge jitter, which enters as a white phase floor at the output.

Combination
-----------

Following Hajimiri and Lee (A general theory of phase noise in electrical oscillators, IEEE Journal of Solid-State Circuits, 1998), white noise enters through the mean over the cycle of h(x)² times the density, and slow noise through the square of the mean of h(x) times the rms current, device by device. With f the offset, the one-sided phase noise is

  S_φ(f) = a / f² + S_slow(f) + c,   L(f) = S_φ(f) / 2,

where a is the white FM coefficient, S_slow the slow part as simulated, and c the buffer's floor. The bench also fits b of S_φ = b / f³ to the slow part from 10 kHz to 1 MHz. Contributions at two nodes from one device (a ring PMOS at its output node and at vring) are added as if independent, and the held states leave the XOR cells' inner nodes at their DC values.

Loop jitter
-----------

The loop model is the one of the model bench (see Sampled loop model), run on a plant of one header. Its period is 2.5 ns (400 MHz, N = 8) at a fractional fine code p, and every fine line weighs the fine step Δ, so that T(fine) = 2.5 ns + (fine − p)·Δ at every coarse code. p = 64 + (2.5 ns − 1/f0)/Δ, with f0 the frequency that the kick run reads at the chosen code (fine 64), so the loop locks at the fraction of a fine code that the chosen code itself gives, and that fraction sets the ΣΔ's pattern. The TDC is ideal, with its middle code centred on zero, and the divider has no delay.

Δ is measured in the same run, in one stepped run at the chosen code with fine 80, 48 and 80 again, each settled for 8 ns and read over 30 ns. The first reading is dropped, because the run's first code is still settling from the operating point (600 ppm off the third at tt). The TDC LSB is not measured by this bench. It is the tdc bench's figure at the corner, the worse of its two sweep orders, from the ``signoff sim`` runs of the flop with the driven master feedback (schematic), which the ring does not change:

==========  ==========
Corner      TDC LSB
==========  ==========
tt          27.40 ps
ss          35.13 ps
ff          21.73 ps
==========  ==========

The controller is the whole controller's bit-exact reference with its two REF cycles of latency, driven as the model bench drives it. Every mode's entry is written through the register port during the bias wait, with kp and ki set for α = 0.14 and β = α²/8 at G/Δ = 8Δ/LSB, which is what the calibration stores when it reads the gain exactly. Mode 0 is requested, the controller pulls in and must assert locked, and after 400 more cycles the phase error tau of 32768 REF cycles is integrated from 10 kHz to 25 MHz. Device noise enters as in the model bench: h0 = a/f0² and the slow part's S_y(f) = S_slow(f)·f²/f0², summed over the sources. Lock must hold through the whole run. The run is made with four fixed seeds (100 to 103), ``loop_jitter_ps`` is the worst of them and ``loop_jitter_seed_min_ps`` the best.

The jitter by source comes from the same runs with the other sources removed. A quantiser is removed by cutting its step to a share of itself, with α and β held, because the TDC's window of eight LSB either side shrinks with the LSB and must still hold the phase error.

==============================  ====================================================================================================
Figure                          Run
==============================  ====================================================================================================
loop_jitter_device_ps           device noise, with the LSB and Δ both cut to the least of 1/8, 1/4 and 1/2 at which no TDC code saturates (the share is printed as ``loop_device_quiet_share``)
loop_jitter_ring_ps             the ring's own devices alone, in the same way
loop_jitter_header_bias_ps      the header and bias devices alone, in the same way
loop_jitter_quantisation_ps     no device noise, the TDC and the ΣΔ at their own steps
loop_jitter_tdc_ps              no device noise, Δ cut to 1/8
loop_jitter_sigma_delta_ps      no device noise, the LSB cut to 1/2, because the pull-in slews six fine codes a cycle (about 110 ps of phase a cycle at the whole step) and skips over a narrower window
==============================  ====================================================================================================

The lock detector's window is two LSB either side, so the runs with a cut LSB are not required to assert locked. The parts do not add in quadrature. Without device noise the TDC alone holds a limit cycle, whose size depends on the fine step left to it, while device noise and the ΣΔ dither the TDC in the full run, where it adds less. The split therefore says which source dominates, and a design change is judged by ``loop_jitter_ps`` itself.

The unit tests hold the estimator to the linear sampled loop with two cycles of latency: white FM of h0 = 1e−15 /Hz alone gives 7.35 ps, the ΣΔ alone with a 2.5 ps step gives 6.10 ps (its phase error white with a variance of (8Δ)²/12), and white FM with both quantisers at 27.4 ps and 2.5 ps adds the TDC's LSB²/12 through the closed loop, the first two within 5% and the last within 6%.

Figures
-------

Each open-loop figure is printed once for the code near 800 MHz (prefix ``fast_``) and once for the code near 400 MHz (prefix ``slow_``).

.. list-table::
   :header-rows: 1

   * - Figure
     - Unit
     - Meaning
   * - hdr, c, fine
     -
     - the code
   * - est_f_mhz
     - MHz
     - frequency of the run without kicks
   * - est_pn_1mhz_dbc
     - dBc/Hz
     - L(1 MHz), every source
   * - est_white_fm_rad2hz
     - rad²/Hz (Hz²/Hz as frequency noise)
     - a
   * - est_flicker_fm_rad2hz2
     - rad²·Hz²
     - b
   * - est_floor_rad2hz
     - rad²/Hz
     - c
   * - est_period_jitter_fs
     - fs
     - rms period jitter from white FM, √(a / (2 f0³))
   * - est_jitter_per_ref_cycle_ps
     - ps
     - rms time error that white FM builds up over one 20 ns REF cycle, √(a · 20 ns / 2) / f0
   * - est_buffer_edge_jitter_fs
     - fs
     - rms edge jitter of the restorer
   * - est_kick_mismatch
     -
     - rms difference of the two kick sizes' readings as a share of their rms
   * - est_pn_1mhz_SOURCE_dbc, est_white_fm_SOURCE_rad2hz, est_flicker_fm_SOURCE_rad2hz2
     -
     - the same, for SOURCE = ring, header_bias, buffer
   * - loop_jitter_ps, loop_jitter_seed_min_ps, loop_jitter_seed
     - ps
     - worst and best integrated jitter over the four seeds, and the worst seed
   * - loop_jitter_SOURCE_ps
     - ps
     - integrated jitter by source, as in the table above
   * - loop_fine_step_ps, loop_tdc_lsb_ps, loop_fine_position
     - ps
     - Δ as measured, the LSB as given, and p
   * - loop_cpu_s, spice_cpu_s, cpu_s
     - s
     - CPU time of the loop model, of every ngspice run, and of the whole bench

The row ``noise_jitter`` of signoff/larvet.toml holds ``loop_jitter_ps`` to the specification's 15 ps at every corner.

Results
-------

Every figure below is from ``NOISE_PARALLEL=1 signoff sim signoff/larvet.toml noise --corner <corner>`` on commit f28a09d, which carries the four-segment header, the low-Vt ring stages and the bias trim, on the schematic with estimated wire loads. NOISE_PARALLEL sets the number of ngspice runs side by side (two when it is not set).

The open-loop estimates at the codes that the bench chose:

.. list-table::
   :header-rows: 1

   * - Corner
     - Code (hdr, c, fine)
     - f0
     - L(1 MHz) (dBc/Hz)
     - Ring, header and bias at 1 MHz (dBc/Hz)
     - a (rad²/Hz)
     - b (rad²·Hz²)
     - Jitter per REF cycle
     - Buffer edge jitter
     - Kick mismatch
   * - tt
     - 6, 5, 64
     - 807.4 MHz
     - −102.3
     - −104.0, −107.1
     - 73.5
     - 1.57e+08
     - 1.06 ps
     - 37 fs
     - 0.27
   * - tt
     - 2, 3, 64
     - 396.8 MHz
     - −103.5
     - −105.2, −108.4
     - 62.1
     - 6.57e+07
     - 1.99 ps
     - 66 fs
     - 0.12
   * - ss
     - 10, 8, 64
     - 795.4 MHz
     - −103.2
     - −104.8, −108.0
     - 69.2
     - 1.06e+08
     - 1.05 ps
     - 58 fs
     - 0.23
   * - ss
     - 3, 7, 64
     - 401.3 MHz
     - −103.6
     - −104.9, −109.5
     - 70.6
     - 4.43e+07
     - 2.09 ps
     - 105 fs
     - 0.10
   * - ff
     - 3, 7, 64
     - 797.1 MHz
     - −102.5
     - −104.5, −106.8
     - 58.7
     - 1.87e+08
     - 0.96 ps
     - 26 fs
     - 0.26
   * - ff
     - 1, 7, 64
     - 403.5 MHz
     - −104.4
     - −106.5, −108.6
     - 41.0
     - 7.44e+07
     - 1.59 ps
     - 46 fs
     - 0.21

The ring's own devices set most of the phase noise at 1 MHz at every corner, with the header and bias 2 to 5 dB below them. The bias's devices are large and vbp is filtered near 32 kHz, so its slow noise falls off above that corner, and the loop model reads that shape from the simulated spectrum.

The loop model's integrated jitter at 400 MHz (ps rms, 10 kHz to 25 MHz):

=================================  ==========  ==========  ==========
Figure                             tt          ss          ff
=================================  ==========  ==========  ==========
all sources, worst of four seeds   9.18        10.58       7.97
all sources, best seed             9.09        10.30       7.90
device noise                       6.26 (1/4)  5.82 (1/8)  5.71 (1/4)
ring alone                         4.63        4.69        3.94
header and bias alone              4.00        3.43        3.95
TDC and ΣΔ, no device noise        5.86        8.65        5.09
TDC alone                          6.61        9.60        1.31
ΣΔ alone                           5.66        5.90        4.73
Δ, measured                        2.345 ps    1.970 ps    2.035 ps
TDC LSB, given                     27.40 ps    35.53 ps    21.73 ps
p                                  55.43       68.03       74.55
=================================  ==========  ==========  ==========

The share in brackets is the one to which both quantisers were cut for device noise alone, and the ring and the header and bias alone ran at 1/8 at every corner. Every corner meets the specification's 15 ps. The stretch of 10 ps is missed at ss, where the TDC's 35.5 ps LSB gives 8.65 ps with no device noise at all, and device noise adds about 6 ps at every corner. The TDC alone at ff settles into a limit cycle of 1.31 ps, far smaller than at tt and ss, which shows how little a figure without dither says about the TDC's share in the full run. The model bench's jitter_ps, which runs every mode on its own fit with the noise interpolated between its two estimates, read 9.21, 10.63 and 8.55 ps at tt, ss and ff on the three-segment ring of commit 9b92954.

The planted fault that leaves the vbp filter's capacitor out (tests/faults/vbp_filter_cap.patch) was run the same way on a copy of the same commit with the patch applied. Without the capacitor the bias's flicker passes the filter to several hundred kHz, inside the loop's band.

=======================================================  ===========  ===========  ===========
Figure, with the fault                                   tt           ss           ff
=======================================================  ===========  ===========  ===========
all sources, worst of four seeds (ps)                    16.48        16.21        14.89
all sources, best seed (ps)                              16.13        16.14        14.53
device noise (ps)                                        15.19 (1/2)  14.80 (1/4)  13.89 (1/2)
header and bias alone (ps)                               14.53 (1/2)  14.08 (1/4)  13.20 (1/2)
ring alone (ps)                                          4.63         4.70         3.91
header and bias at 1 MHz, code near 400 MHz (dBc/Hz)     −95.8        −95.7        −96.5
noise_jitter                                             missed       missed       met
=======================================================  ===========  ===========  ===========

The header and bias devices rise by 12 to 14 dB at 1 MHz and alone give 13.2 to 14.5 ps, against 3.4 to 4.0 ps with the capacitor, so the fault fails the row at tt and ss. At ff it reads 14.89 ps and passes, because the TDC's 21.7 ps LSB leaves the least quantisation to add to the device noise there. The design is not changed for the fault, and the row is caught at two of the three corners.

CPU
---

Each figure is the user and system time of the whole ``signoff sim`` run, in CPU-seconds, from ``/usr/bin/time``. Other runs shared the machine throughout, and the same bench at tt took 386 CPU-s on commit c58c6e5, where both chosen headers' coarse ends still shared one run, against 439 on f28a09d.

=====================================================================  =========  =========  =========
Run                                                                    tt         ss         ff
=====================================================================  =========  =========  =========
bench before the loop estimate, four-segment ring (commit 020f1c1)     625        623 (1)    1103
this bench (commit f28a09d)                                            439        349        406
this bench with the fault                                              342        300        392
bench before the loop estimate, three-segment ring (commit d510af0)    467
this bench's first form, three-segment ring (commit 9e001b0)           301
the same with the fault (commit daa8305)                               304
=====================================================================  =========  =========  =========

The runs of commit 020f1c1 were made on a copy of it whose bench ran one ngspice at a time, as every other run here. (1) That run failed on the code choice across a header step (see Noise bench code choice across a header step) before the .noise run at its 400 MHz code, so a whole run would take more. Of this bench's own cpu_s (437, 347 and 405 CPU-s at tt, ss and ff), ngspice took 414, 321 and 381 and the loop model 14.8, 15.3 and 16.8.

The cut comes from the divider's clock input (4 fF) standing in for the divider in every deck, as in the model bench, where it cut the noise runs' CPU by about 60% and moved jitter_ps at tt from 9.168 to 9.214 ps. The loop model adds 15 to 21 CPU-s and the bench one short stepped run for Δ, while headers 4, 8 and 12 are left out of the header sweep.

Use in the loop model
---------------------

``noise.estimate(code, f_guess, label)`` runs the three simulations at one code and returns a dict with ``f0``, ``isf`` and ``sources``. Each source holds ``a``, ``b``, the slow part (``frequency``, ``slow``) and, for the buffer, ``floor`` and ``sigma_t``. ``noise.summary(result)`` gives the printed figures, ``noise.source_spectrum(source, offsets)`` the spectrum S_φ(f) and ``noise.slow_frequency_noise(result)`` the slow part summed over the sources as fractional frequency noise, with its frequencies. ``noise.plant_noise(result, sources)`` turns an estimate, or some of its sources, into the plant's noise parameters, and ``noise.loop_jitter(p, Δ, LSB, noise)`` runs the locked loop on them. ``noise.choose_codes()`` picks the two codes, and the command line takes them instead as ``hdr,c,fine`` pairs (``python3 bench/noise.py 6,5,64 2,3,64``).

The fit b describes the slow part only below the corner of the vbp filter, above which the bias's share falls faster than 1/f³, so no jitter figure is made from b.

Plot
----

doc/phase_noise.png shows L(f) by source at both codes and the loop model's jitter by source at 400 MHz. It is drawn by ``python3 bench/plot_noise.py FOLDER doc/phase_noise.png --run "..."`` from the CSV files that the bench writes into its run folder (``phase_noise_fast.csv``, ``phase_noise_slow.csv`` and ``loop_jitter.csv``), and the title names the run. The present plot is from the run at tt above, on commit f28a09d.
