Corner crossings
================

The sign-off corners move process, supply, temperature and passives together: ss at 1.71 V and 125 C with the high resistor and capacitor corner, and ff at 1.89 V and −40 C with the low one. The crossings below take the combinations that those corners leave out. The shortest bench of each block is run once at each crossing, outside CI, by ``make crossings``. The crossings are not rows of the specification and gate nothing.

.. list-table:: Crossings
   :header-rows: 1

   * - Crossing
     - Transistors
     - Supply
     - Temperature
     - Resistors and capacitors
     - Configuration
   * - Slow and cold
     - ss
     - 1.71 V
     - −40 C
     - high
     - signoff/larvet.toml and signoff/larvet_ring.toml, ``--corner ss --at temp=-40``
   * - Fast and hot at low supply
     - ff
     - 1.71 V
     - 125 C
     - low
     - signoff/larvet.toml and signoff/larvet_ring.toml, ``--corner ff --at temp=125 --at vdd=1.71``
   * - Slow transistors, fast passives
     - ss
     - 1.71 V
     - 125 C
     - low
     - bench/crossings/larvet_crossings.toml, corner ss
   * - Fast transistors, slow passives
     - ff
     - 1.89 V
     - −40 C
     - high
     - bench/crossings/larvet_crossings.toml, corner ff

The configuration of the last two crossings keeps the corner names ss and ff, because the benches key their per-corner tables by name, and changes only the resistor and capacitor corner. It lies outside signoff/, so ``make check`` and ``make signoff`` never run it. Every run is ``signoff sim`` with one bench at a time and no mismatch samples.

Benches
-------

.. list-table::
   :header-rows: 1

   * - Block
     - Benches
   * - larvet_bias
     - bias
   * - larvet_ring with its banks
     - ring, fine, hop
   * - larvet_div
     - div
   * - larvet_tdc
     - tdc
   * - larvet_outbuf
     - duty

The bias bench sweeps −40, 25 and 125 C itself at the crossing's process, supply and passives, so its slow and cold column repeats the ss corner of sign-off. The rows fine_cold_polarity, fine_cold_monotonic and header_settling_cold already hold at the slow and cold crossing in sign-off. They are shown here at every crossing, although their limits apply at that crossing alone.

The dco, model, loop, hdrstep and power benches are not run at the crossings. The dco, model and loop benches take 20 to 50 CPU-minutes a corner, the hdrstep bench up to 45 minutes, and the power row holds at the typical corner alone. The lowest band (range_low, at most 400 MHz) is therefore not checked at the fast and hot crossing. An earlier run outside CI, made before the header was steered, read about 490 MHz at ff and 125 C.

Results
-------

All figures are on the schematic. Each names its run by commit and command. The run ``42817a5`` is ``make crossings`` on commit 42817a5. The duty bench changed its header search in the next commit, so the duty row also gives ``make crossings CROSSING_BENCHES=duty`` on commit a5f4bb6, whose blocks and other benches are those of 42817a5. That run repeated the ring figures exactly.

.. list-table::
   :header-rows: 1
   :widths: 18 12 14 14 14 14 14

   * - Row (figure)
     - Limit
     - ss, 1.71 V, −40 C
     - ff, 1.71 V, 125 C
     - ss, low R and C
     - ff, high R and C
     - Bench, run
   * - ring_top_band (ring.f_top_mhz)
     - ≥ 800 MHz
     - 1267.0 MHz
     - 2247.7 MHz
     - 1782.7 MHz
     - 1658.4 MHz
     - ring, 42817a5
   * - fine_dnl (fine.fine_dnl_lsb)
     - ≤ 0.2 LSB
     - 0.140 LSB
     - **0.224 LSB, fails**
     - 0.1995 LSB
     - 0.062 LSB
     - fine, 42817a5
   * - fine_cold_polarity (fine.fine_polarity_ok)
     - 1
     - 1
     - 1
     - 1
     - 1
     - fine, 42817a5
   * - fine_cold_monotonic (fine.fine_monotonic)
     - 1
     - 1
     - 1
     - 1
     - 1
     - fine, 42817a5
   * - hop_period (hop.shortest_period_ratio)
     - ≥ 0.9804
     - 0.98367
     - 0.99750
     - 0.98842
     - 0.99091
     - hop, 42817a5
   * - bias_spread (bias.f_spread_pct)
     - ≤ 20%
     - 19.28%
     - 15.42%
     - 13.64%
     - **24.56%, fails**
     - bias, 42817a5
   * - bias_startup (bias.startup_ok)
     - 1
     - 1
     - 1
     - 1
     - 1
     - bias, 42817a5
   * - div_count (div.count_ok)
     - 1
     - 1
     - 1
     - 1
     - 1
     - div, 42817a5
   * - div_latency (div.latency_cycles)
     - 15 to 17
     - 15.642
     - 15.470
     - 15.636
     - 15.413
     - div, 42817a5
   * - tdc_lsb (tdc.lsb_ps)
     - ≤ 45 ps
     - 34.44 ps
     - 27.48 ps
     - 35.53 ps
     - 21.73 ps
     - tdc, 42817a5
   * - tdc_offset (tdc.offset_ps)
     - −40 to 40 ps
     - 19.24 ps
     - −0.74 ps
     - 8.14 ps
     - 0.00 ps
     - tdc, 42817a5
   * - tdc_codes (tdc.codes_ok)
     - 1
     - 1
     - 1
     - 1
     - 1
     - tdc, 42817a5
   * - tdc_dnl_corners (tdc.dnl_lsb)
     - ≤ 0.5 LSB
     - 0.332 LSB
     - 0.137 LSB
     - 0.042 LSB
     - 0.110 LSB
     - tdc, 42817a5
   * - duty_cycle_corners (duty.duty_pct)
     - 45 to 55%
     - **not measured, fails** (42817a5); 46.26% (a5f4bb6)
     - 48.49% (42817a5 and a5f4bb6)
     - 48.54% (42817a5 and a5f4bb6)
     - 46.69% (42817a5 and a5f4bb6)
     - duty, 42817a5 and a5f4bb6

Failing cases
-------------

fine_dnl at ff, 1.71 V and 125 C reads 0.224 LSB against 0.2 LSB, at header 4 and coarse 8. With slow transistors and fast passives the row is met by 0.0005 LSB.

bias_spread with fast transistors and slow passives reads 24.56% against 20%. At the fixed code the ring runs at 843.8, 1036.3 and 1290.9 MHz at −40, 25 and 125 C, so the hot end sets the spread. Start-up holds at every crossing.

The duty bench of commit 42817a5 printed no duty cycle at ss, 1.71 V and −40 C. It reads each header at mid-scale codes over a 22 ns window, and there header 1 runs near 200 MHz, so the window held four rising edges where five are needed and the bench stopped before it tuned the ring to 800 MHz. The duty bench of commit a5f4bb6 measures the headers outward from the middle and reads 46.26% at that crossing.

``make crossings`` on commit 42817a5 took 63 CPU-minutes (39 minutes of wall time on a shared machine) and returned an error for the duty bench at the slow and cold crossing. The run on commit a5f4bb6 took 8 CPU-minutes and met the duty row at all four crossings.
