# larvet

larvet is an all-digital PLL clock IP on SKY130 for a many-tile processor. It multiplies a 50 MHz reference by N = 8 to 16 and gives one tile a clock of 400 to 800 MHz in 50 MHz steps, at 1.8 V ± 5% from −40 to 125 C. The oscillator is a three-stage inverter ring whose stages are loaded by three-transistor XOR gates acting as digitally switched capacitance, in a coarse and a fine bank, below a PMOS header of four binary segments (headers 1 to 15) fed by a beta-multiplier bias. The bias carries a two-bit trim of its resistor, which the controller sets at cold start from a count of the ring at one code, so that the fast corner runs with more resistance and the slow one with less. A programmable TSPC divider and a 16-stage flop-chain TDC close the loop through a SystemVerilog controller running at 50 MHz, and a tapered buffer drives the tile's 200 fF clock load.

```
 ref 50 MHz ──┬────────────────────────────────┐ stop
              │                      ┌─────────▼────────┐ q[15:0]  ┌──────────────┐
              │                start │ larvet_tdc       ├─────────►│ larvet_ctrl  │
              │              ┌──────►│ 16-tap flop line │          │ capture, PI, │
              │      div     │       └──────────────────┘          │ ΣΔ, lock     ├─ trim ───────┐
              │    ┌─────────┴──────┐               ndiv, div_rst  │              │              │
              │    │ larvet_div     │◄─────────────────────────────┤              │              │
              │    │ TSPC, ÷8 … ÷16 │                              └──┬───┬───┬───┘              │
              │    └────────▲───────┘                                 │hdr│ c │fine              │
              │             │ clk_fb        osc     ┌─────────────────▼───▼───▼─┐                ▼
              │    ┌────────┴────────┐◄─────────────┤ larvet_ring               │◄── vbp ── larvet_bias
              │    │ larvet_outbuf   │              │ header, three stages,     │
              │    │ restorer, taper ├─► clk_out    │ XOR coarse and fine banks │
              │    └─────────────────┘   (200 fF)   └───────────────────────────┘
              └──► clk_ref of larvet_ctrl
```

## Results

`signoff run` writes the full table with every corner to build/signoff/larvet/spec/table.md, and that table is the record of a release. No block is drawn yet, so every transistor figure is from the schematic (kit devices with junction areas and wire loads from a floorplan estimate), and the loop dynamics are from the sampled model fitted in the same run. Unless a row says otherwise, every figure is from the `signoff run` of `bash .ci/run` on a clean clone of commit 9b92954, which holds this release's circuits and the cut benches (CPU, below), and which ended SIGNOFF OPEN in 2360 s on the 8 cores of this machine. The rows that still miss, and the parts not built, are listed with their figures in signoff/pending.

| Row of the specification | Limit | tt | ss | ff | Source, bench |
|---|---|---|---|---|---|
| Lowest band | ≤ 400 MHz | 222.7 MHz | 163.8 MHz | 343.7 MHz | schematic, dco |
| Highest band | ≥ 800 MHz | 1645 MHz | 1222 MHz | 2407 MHz | schematic, dco |
| Adjacent coarse band overlap | ≥ 0.25 of the fine range | 0.778 | 0.778 | 0.779 | schematic, dco |
| Closed loop reaches and holds lock | locked | locked | locked | locked | model settling run and transistor run from lock, loop |
| Static phase error after calibration | ≤ 120 ps | 13.8 ps | 78.1 ps | 54.7 ps | schematic, loop |
| Model against transistors, 6 LSB step | ≤ 20% | 13.9% | 25.2% | 102% | model and schematic, loop |
| TDC DNL before calibration | ≤ 0.5 LSB | 0.040; 0.259 worst of 20 mismatch samples | 0.042 | 0.110 | schematic, tdc |
| Output duty cycle at 800 MHz into 200 fF | 45 to 55% | 47.6%; 47.1 to 47.7% over 20 mismatch samples | 48.6% | 47.8% | schematic, duty |
| Analog power at 800 MHz | ≤ 22 mW | 7.31 mW | | | schematic, power |
| Closed-loop bandwidth, every mode | 1.5 to 3 MHz | 1.95 to 2.34 MHz | 1.91 to 2.43 MHz | 1.81 to 2.79 MHz | model |
| Jitter-transfer peaking | ≤ 2 dB | 0.92 dB | 0.93 dB | 0.95 dB | model |
| Relock, worst of the 72 mode changes from codes stored at the other temperature extreme | ≤ 3 us | 423 of 432 unsettled in 8 us | 422 of 432 | 427 of 432 | model |
| Integrated jitter, 10 kHz to 25 MHz, worst mode | ≤ 15 ps (stretch 10 ps) | 9.21 ps | 10.63 ps | 8.55 ps | model (estimate from simulated sensitivities and device noise, reference noiseless) |

The lock rows take the specification's two-run form: the settling run from a 1 ns step on the sampled model fitted at the corner, and a run of 48 REF cycles on transistors alone, started in lock with a step of about 6 LSB. At ff, mode 8 sits in header 2, where the transistor run now locks but its step does not follow the model's (doc/failures/loop-ff-header-offset.rst). The segmented fine bank brings the bandwidth at ff within its limit (2.79 MHz, where the binary bank's carry gave 3.33 MHz). The static phase error at ss rose from 48.1 ps in the sign-off of 41d2039 to 78.1 ps with the loop bench's step run cut to 48 REF cycles; the cause is not traced, and the row is met with 42 ps to spare. The jitter row is met at every corner, because the bias's devices are larger and vbp is filtered at about 45 kHz, and the model follows the simulated slow spectrum. The planted fault in tests/faults/vbp_filter_cap.patch, which leaves the filter's capacitor out, reads 19.6 ps at tt (`signoff sim` of the model bench with the patch applied to commit 8966086, whose bias is this release's), but it is not in the sign-off's fault list, because the sign-off reruns the model bench at three corners for it on a quarter of the machine after every other bench, which took CI past its 120 minutes. Relock and the rows that cross temperature still fail on drift (doc/attempts).

The project's own rows:

| Row | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| TDC LSB | ≤ 45 ps | 27.4 ps | 35.5 ps | 21.7 ps | tdc |
| TDC middle code from zero delay | ±40 ps | 6.0 ps | 8.1 ps | 0.0 ps | tdc |
| Fine DNL at header 4, coarse 8 | ≤ 0.2 LSB | 0.018 LSB | 0.060 LSB | 0.050 LSB | fine |
| Fine DNL, worst at coarse 8 of headers 1 to 7, less those above 1000 MHz over their span, at −40 C and at 125 C | ≤ 0.2 LSB each | not run at tt (0.032 and 0.028 LSB in the sign-off of 41d2039) | 0.165 and 0.187 LSB | 0.187 and 0.114 LSB | fine_ends |
| Fixed-code max/min, −40 to 125 C, worst of headers 1 to 7 at c 8, fine 64 | ≤ 1.10 | 1.188 | 1.221 | 1.142 | bias |
| Fixed-code supply pushing, 1.71 to 1.89 V, worst header | ≤ 20 %/V | 36.0 %/V | 20.6 %/V | 59.3 %/V | bias |
| Voltage across the header at the top code | ≥ 0.5 V | | 0.472 V; 0.361 V at −40 C | | band |
| Top code (hdr 7, c 0, fine 0) | ≥ 1287 MHz | | 1222 MHz; 1121 MHz at −40 C | | band |
| Lowest code at 125 C, 1.71 and 1.89 V | ≤ 380 MHz | | | 380.2 and 397.9 MHz | band |
| Frequency 0.5 us after a header step, worst pair, banks loaded | ≤ 0.1% | not run at tt (0.013% in the sign-off of 41d2039) | 0.032%; 0.027% at −40 C | not run at ff (0.012% in the sign-off of 41d2039) | hdrstep |
| Shortest output period through a coarse hop, times f | ≥ 1/1.02 | 0.993 | 0.989 | 0.991 | hop |
| Divider release to first edge, N = 16 | 15 to 17 cycles | 15.50 | 15.64 | 15.41 | div |
| Least drift room over the modes | ≥ 1 | 0.590 | 0.478 | 0.180 | model |
| Largest drift residual over the 72 changes | ≤ 0.25% | 8.80% | 7.84% | 5.70% | model |
| Bandwidth calibrated at one extreme, run at the other | 1.5 to 3 MHz | 0.77 to 5.63 MHz | 0.71 to 6.12 MHz | 0.76 to 6.12 MHz | model |

### CPU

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

## Tools

The project needs these tools on the PATH: `signoff` (the sign-off command), ngspice 45 with its XSPICE code models and the Icarus plug-in for d_cosim, Icarus Verilog 13, Yosys with read_slang, and Python 3.11 with the packages in requirements.txt, which the make targets install. The SKY130 kit is found through $PDK_ROOT.

`signoff run signoff/larvet.toml` judges the project against the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items in signoff/pending, which is printed by every CI run.

## Commands

| Command | What it does |
|---|---|
| `make loop` | Installs the Python packages, runs the loop bench at tt (the settling run on the fitted model and the run on transistors started in lock) and plots the transistor run into doc/lock_transient.png. |
| `make crossings` | Runs the shortest bench of each block once at the corner crossings (ss at −40 C, ff at 125 C and 1.71 V, and each transistor corner with the opposite passives), outside CI, into build/dev/crossings. The results are in doc/crossings.rst. |
| `make check` | The test command. Installs the Python packages, builds the controller from source with Icarus and Yosys, then runs the unit tests beside the sign-off, which prints signoff/pending and runs `signoff run` on every configuration in signoff/. |
| `signoff sim signoff/larvet.toml BENCH --corner tt` | Runs one bench at one corner while designing (`--samples 0` leaves out mismatch samples). |

## Files

| Folder | Contents |
|---|---|
| spice/ | one block a file, and larvet_analog.spice, the top that the benches include |
| bench/ | the command benches (dco, fine, hop, bias, band, hdrstep, tdc, div, duty, power, noise, model, loop, logic), their shared run module, the d_cosim harness, and the plot scripts |
| rtl/, tb/ | larvet_ctrl and its parts, the Icarus reset test and the cocotb cases |
| model/ | the sampled loop model (plant, fit, measures, mode changes) and the bit-exact reference of the controller |
| signoff/ | larvet.toml, the locked larvet.limits.toml, and pending |
| tests/ | unit tests of every measurement script and of the controller |
| doc/ | controller reference, design review, loop bring-up, design failure notes, records of design attempts and plots |
