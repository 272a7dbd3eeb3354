Oscillator phase noise
======================

ngspice has no periodic noise analysis and its devices are silent in transient, so the open-loop phase noise of the DCO is an estimate from simulated sensitivities and device noise. The noise bench (``bench/noise.py``, bench ``noise`` in signoff/larvet.toml) makes it at the run's corner, on bias, ring, output buffer and divider as transistors, at one code near 800 MHz and one near 400 MHz. The loop model can take its device-noise level from the same functions. Every figure in this page is an estimate of that kind and is named ``*_est_*`` where the bench prints it.

Sensitivity
-----------

The impulse sensitivity of each ring node (osc, r1, r2) and of vring is read from charge kicks in one transient. A bench current source puts a triangle of 4 fC (20 ps wide) into a node, six times on each ring node at golden-ratio phases of the cycle and twice on vring, and each kick's settled shift is the mean delay of the osc edges between 1.5 cycles after it (3 cycles for vring) and the next kick, against a run whose sources carry zero current but the same breakpoints. Edge times come from a cubic through the four samples around each crossing. The kick runs take 100 steps a cycle of the code's own frequency, because at 50 steps the ring ran 4% fast at 400 MHz and single kicks moved by half from one run to the next.

A third run repeats the kicks at −8 fC. In narrow parts of the cycle, where the sensitivity changes sign, the shift of a kick holds a large term in the square of its charge, so that +4 fC and −8 fC can differ by a factor of two per coulomb. The sensitivity is therefore taken as (2 r₁ + r₂) / 3 from the two readings r₁ and r₂ per coulomb, which cancels that term. At ff, kicks of +3 and −6 fC and of +6 and −12 fC gave the same combined value within a few percent at the worst phases (for example −2.96 and −3.02 ps per 6 fC at r1), while their raw readings were 30 to 60% apart. The rms difference of the two readings, as a share of their rms, is printed as ``kick_mismatch``, and above 0.5 the bench fails.

The sensitivity is h(x) = −2π f0 Δt / q in rad/C, with x the phase from the rising edge of osc at mid-swing.

Noise sources
-------------

Ten states evenly spread over the last whole cycle of the run without kicks are taken, where vring and vbp have settled furthest. In each, osc, r1, r2, vring and the restorer's input (xbuf.x) are held at their transient values through noiseless 1 Ω resistors, and ``.noise`` (default sparse solver) reads the voltage at each of the four ring nodes in turn, so each device's current noise density at that node is the output density divided by 1 Ω squared. The density at 100 MHz is taken as the device's white (thermal) floor, and what lies above it at lower frequencies as its slow part, which is flicker noise and, for the bias, noise that the vbp filter has already shaped. A negative or non-finite density fails the bench.

Devices are grouped by block: ring (the stages and the banks), header and bias (the header segments, their switches and drivers, and the beta multiplier through vbp), and buffer. The code drivers' source resistors belong to the testbench and are left out. The restorer's own timing noise is read separately, with x held where y crosses mid-supply and y free: its white output variance divided by the slope of y gives an edge jitter, which enters as a white phase floor at the output.

Combination
-----------

Following Hajimiri and Lee (A general theory of phase noise in electrical oscillators, IEEE Journal of Solid-State Circuits, 1998), white noise enters through the mean over the cycle of h(x)² times the density, and slow noise through the square of the mean of h(x) times the rms current, device by device. With f the offset, the one-sided phase noise is

  S_φ(f) = a / f² + S_slow(f) + c,   L(f) = S_φ(f) / 2,

where a is the white FM coefficient, S_slow the slow part as simulated, and c the buffer's floor. The bench also fits b of S_φ = b / f³ to the slow part from 10 kHz to 1 MHz. Written as frequency noise, the DCO's one-sided density is S_f(f) = a + b / f in Hz²/Hz.

Contributions at two nodes from one device (a ring PMOS at its output node and at vring) are added as if independent, and the held states leave the XOR cells' inner nodes at their DC values. The noise of the reference is not included.

Figures
-------

Each figure is printed once for the code near 800 MHz (prefix ``fast_``) and once for the code near 400 MHz (prefix ``slow_``).

.. list-table::
   :header-rows: 1

   * - Figure
     - Unit
     - Meaning
   * - hdr, c, fine
     -
     - the code, from a header sweep at mid codes and the coarse code from a line through the period at coarse 0 and top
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
   * - cpu_s
     - s
     - CPU time of every ngspice run of the bench

Results
-------

Estimates from ``signoff sim signoff/larvet.toml noise --corner tt,ss,ff`` on commit 76483f2, on the schematic (wire loads estimated), with the codes that the bench chose. White FM alone is counted in the jitter per REF cycle.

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
     - 4, 13, 64
     - 796.7 MHz
     - -102.8
     - -104.3, -108.1
     - 61.3
     - 1.51e+08
     - 0.98 ps
     - 30 fs
     - 0.23
   * - tt
     - 2, 11, 64
     - 402.7 MHz
     - -103.7
     - -105.0, -109.6
     - 55.9
     - 6.81e+07
     - 1.86 ps
     - 44 fs
     - 0.16
   * - ss
     - 6, 10, 64
     - 797.4 MHz
     - -102.6
     - -104.0, -108.3
     - 71.9
     - 1.07e+08
     - 1.06 ps
     - 50 fs
     - 0.20
   * - ss
     - 3, 14, 64
     - 398.4 MHz
     - -104.0
     - -105.2, -110.0
     - 60.1
     - 4.8e+07
     - 1.95 ps
     - 77 fs
     - 0.10
   * - ff
     - 2, 2, 64
     - 795.4 MHz
     - -99.7
     - -100.9, -106.0
     - 107.1
     - 2.42e+08
     - 1.30 ps
     - 20 fs
     - 0.43
   * - ff
     - 1, 11, 64
     - 395.2 MHz
     - -102.7
     - -103.9, -108.9
     - 60.6
     - 9.28e+07
     - 1.97 ps
     - 30 fs
     - 0.21

The ring's own devices now set most of the phase noise at 1 MHz at every corner, with the header and bias about 4 to 5 dB below them, where the first bias dominated below about 2 MHz. The cascoded bias's devices are many times larger and vbp is filtered at about 45 kHz, so its slow noise falls off above that corner, and the loop model reads that shape from the simulated spectrum. The bench took 473.2 s of CPU at tt, 452.9 s at ss and 626.5 s at ff.

Use in the loop model
---------------------

``noise.estimate(code, f_guess, label)`` runs the three simulations at one code and returns a dict with ``f0``, ``isf`` and ``sources``. Each source holds ``a``, ``b``, the slow part (``frequency``, ``slow``) and, for the buffer, ``floor`` and ``sigma_t``. ``noise.summary(result)`` gives the printed figures, ``noise.source_spectrum(source, offsets)`` the spectrum S_φ(f) and ``noise.slow_frequency_noise(result)`` the slow part summed over the sources as fractional frequency noise, S_y(f) = S_slow(f)·f²/f0², with its frequencies. ``noise.choose_codes()`` picks the two codes, and the command line takes them instead as ``hdr,c,fine`` pairs (``python3 bench/noise.py 5,9,64 2,14,64``).

A sampled model that injects device noise once a REF cycle adds to the DCO phase a white term of variance a · T_ref / (2 f0²) in s² (or 2π² a T_ref in rad²) and a frequency noise whose density follows the slow part as simulated, and adds c to the output phase. The fit b describes the slow part only below the corner of the vbp filter, above which the bias's share falls faster than 1/f³.

Plot
----

doc/phase_noise.png shows L(f) by source at both codes. It is drawn by ``python3 bench/plot_noise.py FOLDER doc/phase_noise.png --run "..."`` from the CSV files that the bench writes into its run folder, and the title names the run.
