# Sign-off CPU and its cuts

The benches were cut in three rounds on the three-segment ring (commits up to 579716b). The table keeps each cut, its CPU before and after, and what it did to the figures. The README gives each bench's CPU in the latest sign-off.

The whole .ci/run of commit 41d2039 ran past CI's 120 minutes on 8 cores, with the fine_ends bench and the third fault added to the 76 minutes of the release before. The benches were then cut to the time steps, settling and reads that their figures need, in three rounds. Every figure below is from a `signoff sim` run at one corner (schematic), timed as the user and system time of the whole run, on a machine with several of its eight cores busy with other runs, so the CPU-seconds compare only with one another.

| Bench | Cut | CPU-s before | CPU-s after | Figures after, against before |
|---|---|---|---|---|
| dco | band table in two sweeps, each code settled for a time sized to its step and read over one period, at tighter time-step bounds; then each code's settling and window sized from a bound on its own period at the sign-off corner's own temperature and supply (the bound over every corner elsewhere), at 33 steps a period of the step bound, not 50, for 35 to 37 % fewer time steps | 2747; 618, 643 and 754 at tt, ss and ff in the .ci/run of 9b92954; 407, 396 and 529 on commit f47d898 | 1295 at tt, 1485 at ss after the first cut (commit a852c8e); 303, 376 and 327 at tt, ss and ff (commit b27c2a8). Whole runs vary with the machine's load, so one header's deck was also run before and after side by side: 23 % less CPU in header 4 at tt, 26 % at ss and 28 % in header 1 at ff | lowest band 222.721, 163.757 and 343.711 MHz, highest 1644.12, 1221.39 and 2406.14 MHz, overlap 0.7787, 0.7779 and 0.7793 at tt, ss and ff, against 222.738, 163.762, 343.708, 1645.13, 1221.94, 2407.47, 0.7783, 0.7784 and 0.7789 on commit f47d898, with every band-table point within 0.07 %; monotonic and polarity met at every corner |
| model | TDC read from the flops that set its LSB and offset (35 sweep cycles, not 71), noise runs with the divider's clock input; then only the headers that the loop figures run in are fitted from their whole runs, and the others are read at the ends of their span; then the headers read at the ends of their span are read over one period a code at the band table's time step | 2936; about 2110 at tt after the first cut; 873 at tt, 910 at ss and 1176 at ff before the second, with two other runs beside them; 1131, 1200 and 1267 at tt, ss and ff in the quiet two-core .ci/run of 9b92954, and 775 at tt in a `signoff sim` of f47d898 before the third cut (MODEL_PARALLEL=2, the partial headers' decks 113 of it) | 693 at tt, 875 at ss, 999 at ff; after the third 928 at tt (MODEL_PARALLEL=2), 793 at ss and 886 at ff (MODEL_PARALLEL=1) in `signoff sim` runs of 8257fa5 on a busier machine, where the decks left as they were took 1.26 times their CPU at tt. The partial headers' decks step 32% fewer time points at tt, 49% at ss and 24% at ff, some 36, 14 and 38 CPU-s | every figure equal at tt, ss and ff to the runs before the second cut, jitter 9.214, 10.63 and 8.553 ps (commits 53ebb57 and 0de8e49), and equal to the .ci/run of 9b92954 after the third (commit 8257fa5) |
| loop | round one only in the headers that the band search reads; the step run preset by 12 edges 2.5 ns apart and then 48 REF cycles; the TDC's LSB and offset from the sweep points that set them | 2236 in the run of 41d2039; 3085 at tt and 4045 at ff after the first cut | 2454 at tt, 2505 at ss, 3390 at ff | locked at every corner; static phase error 13.81, 78.1 and 54.67 ps; model agreement 13.9%, 25.2% and 102% at tt, ss and ff (commit 511bbba) |
| fine_ends | each code settles three periods and reads three, at a time step bound by the header alone, with windows from each run's own top code; then the runs of a header whose span, probed in the same run, lies above 1000 MHz are left out (headers 4 to 7 at ff, probed at 1104 MHz and up) | about 6000 a corner; then 1034 at ss and 964 at ff in the two-core .ci/run of 9b92954, and 630 at ff in a `signoff sim` run of f47d898 | 2376 at ss; then 334 at ff (103 of them the probes) and 778 at ss, where no header is left out, in `signoff sim` runs of commit 31c53d7 | worst DNL 0.165 and 0.187 LSB at ss, cold and hot, against 0.170 and 0.184 (commit 0135390); after the second cut every figure of the headers run equal at ss and ff, 0.187 and 0.114 LSB at ff; run at ss and ff only |
| fine | as fine_ends | 270 at tt | 171 to 225 a run | header 4 DNL 0.0176 LSB at tt, 0.060 at ss, 0.092 at ss and −40 C and 0.051 at ff, against 0.016, 0.058, 0.086 and 0.048 (commit 0135390) |
| duty | the output restorer starts at its settled charge; the code prediction and the probes in one ngspice session | 240 a run | 77 to 83 at tt, 89 to 109 at ss and ff | 47.56%, 48.56% and 47.80% at tt, ss and ff, as before (commit 4f4cf02) |
| bias | start-up runs step up to 100 ns while the ring is stopped; the lower headers in a run of their own at a coarser time step | 1755 | 643 at tt | max/min 1.188, 1.076 at a fixed current, pushing 36.0 %/V, as in the run of 76483f2 (commit 170e0eb) |
| div | sweep runs at 25 points a cycle of their fastest clock | 475 | about 305 | every figure equal at tt |
| hop | the divider's clock input in place of the divider; band ends read over 10 ns, 10 ns of settling after a fine change and 10 ns of hold after each hop | 562 | 258 at tt | 0.99326 against 0.99325 (commit 170e0eb) |
| hdrstep | the divider's clock input in place of the divider; run at ss and at ss and −40 C only, where the header settles slowest; every run stepped at a 50th of header 7's period, with the charge run's dwells 40 ns; then the step runs left to ngspice's truncation control at a trtol of 20 from 30 ns after the step to 80 ns before the window, with vbp's step read before that span | about 1790 a run; 460 at ss and 463 at ss and −40 C, run side by side by `signoff sim signoff/larvet.toml hdrstep --corner ss` on commit f47d898, and 452 at ss and −40 C alone | 1217 at ss, 971 at ss and −40 C after the first cut; 382 and 443 side by side, 364 at ss alone (`--corner ss --at temp=125`) and 318 at ss and −40 C alone, on commit c78cbe0. Run beside the deck before the cut, each of the four step runs at ss took 36.5 to 45.1 CPU-s against 73.4 to 83.9, 164 against 313 in all | 0.03189% and 0.02716%, against 0.03174% and 0.02678% on commit f47d898, with vbp's step, the held charges and the settled frequencies unchanged (commit c78cbe0) |
| power | the code searched in three short runs without the divider; the power read over two reference cycles after 20 ns | not timed | 517 at tt | 7.306 mW at 800.70 MHz, against 7.30 mW (commit 170e0eb) |
| band | the divider's clock input in place of the divider; each code's time step and window sized to bounds at the run's corner | not timed | 12 to 21 a run | every figure at ss, ss and −40 C and ff at 125 C equal to three figures (commit 129098c) |
| tdc | the sweeps in one ngspice session, with the grid points outside the corner's thresholds skipped; the 10 ps step and the 2.5 ns cycle kept, because its thresholds need them; then a first run at every second grid point, later runs that probe each open bracket where a straight line through the brackets crosses it, a lead cycle one LSB below any probe far above the cycle before it, and device bypass in the bench's own deck (58 to 67 cycles a run, against 79 to 91) | 210 a run; about 200 to 245 after the first cut (commit fd7e96f), and 86 at tt and 77 at tt mismatch sample 12 in the hand runs beside the second | 56 at tt and 52 at tt mismatch sample 12, each run by hand on the header and netlist of `signoff sim` beside the bench before; 46 to 69 in the `signoff sim` runs at tt, ss and ff and the hand runs of samples 1, 4 and 12 and of the planted fault at tt | 27.40 ps, 0.069 LSB and 6.00 ps at tt, 35.53 ps, 0.042 LSB and 8.14 ps at ss, 21.73 ps, 0.164 LSB and 0.00 ps at ff, with one threshold 1.5 ps lower at tt and at ff than in the sign-off of 9b92954 (0.040 and 0.110 LSB there); samples 1 and 4 as there, sample 12 27.80 ps and 0.187 LSB against 27.70 ps and 0.245; the fault 42.75 ps at tt, caught as there (`signoff sim signoff/larvet.toml tdc` at each corner on commit 955e42e, schematic) |

A whole .ci/run of commit 9b92954 on a clean clone, held to two cores (`taskset -c 0,1`) with an empty HOME, ended green (SIGNOFF OPEN) in 8554 s, against the 110 minutes that CI allows on two cores. For its first 50 minutes a six-core .ci/run of f47d898 ran on the other six cores. The unit tests took 507 s beside the sign-off, which kept both cores busy throughout, so its wall time is about half its CPU. By the benches' own cpu_s figures in that run, the model bench took 3598 CPU-s over its three corners, the loop 3204, dco 2015, fine_ends 1998, the TDC's 23 runs about 1700, hdrstep 1007 and bias 910, some 16500 CPU-s in all with the smaller benches and the faults. Against the architecture's budgets, dco took 618 to 754 CPU-s a corner (600), model 1131 to 1267 (900), loop 924 to 1310 (900) and the TDC about 28 CPU-minutes in all (15), while the duty bench with its samples took about 10 (20).

The third round cut the dco bench by about a third at every corner, the fine_ends bench at ff by half, the TDC's runs by about a third, the header-step bench by about 30% and the model bench by 2 to 5%, the rows above. Scaled to that two-core run, this takes some 1900 CPU-s off, which leaves the two-core run near 125 minutes by estimate, still over 110, and the sign-off near 245 CPU-minutes against the 200 budgeted (signoff/pending, ci_minutes). The model and loop benches, some 6800 CPU-s together, are most of what remains. Two other cuts to the model bench keep no figure. One noise estimate in place of two does not hold jitter_ps, because the worst modes (1, 3 and 5 at tt, ss and ff) take their noise between the two. On the fitted parameters of the .ci/run of 9b92954 at tt, mode 0's estimate alone gives 9.388 ps and mode 8's alone 8.429 ps, against 9.214 ps. The fully fitted headers' runs at the other extreme keep their settling and windows, because moving those headers' coarse points by 20 ppm on the same parameters moves relock_settled_us from 5.56 to 6.86 µs and overshoot_ratio from 1.853 to 1.865. The noise runs (about 225 CPU-s at tt) and these headers' runs at both temperatures (about 300) are most of the model bench.

The fault that leaves the vbp filter's capacitor out reran the model bench at three corners after every other bench, some 35 minutes, so it is left out of the sign-off's fault list (signoff/pending, faults). The failure notes on the fine benches' CPU, the fine runs' step, the duty restorer's settling, the TDC's time step, sweep order and lead cycles and KLU in the ring decks give the measurements behind the cuts.

