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

Estimates from ``signoff sim signoff/larvet.toml noise --corner C`` on the schematic (wire loads estimated), with the codes that the bench chose. White FM alone is counted in the jitter per REF cycle.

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
     - 5, 9, 64
     - 801.3 MHz
     - −95.3
     - −102.2, −96.2
     - 23.4
     - 2.06e9
     - 0.60 ps
     - 52 fs
     - 0.14
   * - tt
     - 2, 14, 64
     - 400.4 MHz
     - −96.4
     - −104.5, −97.1
     - 24.4
     - 1.77e9
     - 1.23 ps
     - 72 fs
     - 0.11
   * - ss
     - 7, 5, 64
     - 793.8 MHz
     - −102.6
     - −105.2, −106.0
     - 14.7
     - 2.91e8
     - 0.48 ps
     - 69 fs
     - 0.11
   * - ss
     - 2, 7, 64
     - 402.0 MHz
     - −100.5
     - −107.3, −101.5
     - 19.8
     - 7.40e8
     - 1.11 ps
     - 100 fs
     - 0.14
   * - ff
     - 3, 13, 64
     - 796.9 MHz
     - −89.2
     - −98.2, −89.8
     - 62.1
     - 7.19e9
     - 0.99 ps
     - 50 fs
     - 0.19
   * - ff
     - 1, 15, 64
     - 426.1 MHz
     - −92.5
     - −99.9, −93.4
     - 61.6
     - 3.27e9
     - 1.84 ps
     - 76 fs
     - 0.45

The header and bias dominate below about 2 MHz at tt and ff, and the ring's own devices set the white FM floor. A breakdown by device at tt (an earlier run of the bench at 734 MHz) put about 85% of the slow part at 1 MHz on the beta multiplier's own devices (xmn1, xmp1, xmn2, xmp2 and the resistor), which reach the header through vbp. At ff the lowest band is 426 MHz, so the slow code sits there, and its kick mismatch of 0.45 is close to the bench's limit. The whole command took 313 s of CPU at tt, 273 s at ss and 329 s at ff (user and system time), on commit 0c328dd.

Use in the loop model
---------------------

``noise.estimate(code, f_guess, label)`` runs the three simulations at one code and returns a dict with ``f0``, ``isf`` and ``sources``. Each source holds ``a``, ``b``, the slow part (``frequency``, ``slow``) and, for the buffer, ``floor`` and ``sigma_t``. ``noise.summary(result)`` gives the printed figures, ``noise.source_spectrum(source, offsets)`` the spectrum S_φ(f) and ``noise.slow_frequency_noise(result)`` the slow part summed over the sources as fractional frequency noise, S_y(f) = S_slow(f)·f²/f0², with its frequencies. ``noise.choose_codes()`` picks the two codes, and the command line takes them instead as ``hdr,c,fine`` pairs (``python3 bench/noise.py 5,9,64 2,14,64``).

A sampled model that injects device noise once a REF cycle adds to the DCO phase a white term of variance a · T_ref / (2 f0²) in s² (or 2π² a T_ref in rad²) and a frequency noise whose density follows the slow part as simulated, and adds c to the output phase. The fit b describes the slow part only below the corner of the vbp filter, above which the bias's share falls faster than 1/f³.

Plot
----

doc/phase_noise.png shows L(f) by source at both codes. It is drawn by ``python3 bench/plot_noise.py FOLDER doc/phase_noise.png --run "..."`` from the CSV files that the bench writes into its run folder, and the title names the run.
