# larvet

larvet is an all-digital PLL clock IP on SKY130 for a many-tile processor. It multiplies a 50 MHz reference by N = 8 to 16 and gives one tile a clock of 400 to 800 MHz in 50 MHz steps, at 1.8 V ± 5% from −40 to 125 C. The oscillator is a three-stage inverter ring whose stages are loaded by three-transistor XOR gates acting as digitally switched capacitance, in a coarse and a fine bank, below a PMOS header fed by a beta-multiplier bias. A programmable TSPC divider and a 16-stage flop-chain TDC close the loop through a SystemVerilog controller running at 50 MHz, and a tapered buffer drives the tile's 200 fF clock load.

```
 ref 50 MHz ──┬────────────────────────────────┐ stop
              │                      ┌─────────▼────────┐ q[15:0]  ┌──────────────┐
              │                start │ larvet_tdc       ├─────────►│ larvet_ctrl  │
              │              ┌──────►│ 16-tap flop line │          │ capture, PI, │
              │      div     │       └──────────────────┘          │ ΣΔ, lock     │
              │    ┌─────────┴──────┐               ndiv, div_rst  │              │
              │    │ larvet_div     │◄─────────────────────────────┤              │
              │    │ TSPC, ÷8 … ÷16 │                              └──┬───┬───┬───┘
              │    └────────▲───────┘                                 │hdr│ c │fine
              │             │ clk_fb        osc     ┌─────────────────▼───▼───▼─┐
              │    ┌────────┴────────┐◄─────────────┤ larvet_ring               │◄── vbp ── larvet_bias
              │    │ larvet_outbuf   │              │ header, three stages,     │
              │    │ restorer, taper ├─► clk_out    │ XOR coarse and fine banks │
              │    └─────────────────┘   (200 fF)   └───────────────────────────┘
              └──► clk_ref of larvet_ctrl
```

## Results

`signoff run` writes the full table with every corner to build/signoff/larvet/spec/table.md, and that table is the record of a release. No block is drawn yet, so every transistor figure is from the schematic (kit devices with junction areas and wire loads from a floorplan estimate), and the loop dynamics are from the sampled model fitted in the same run. Each figure below names its run. The runs "0d76f04" are `signoff sim signoff/larvet.toml BENCH --corner C` on a clean clone of that commit, and the runs "156f85d" are the same command on the dco and duty benches as that commit holds them. "3e0f068" is the clean-clone `signoff run` of that commit, whose blocks have not changed since. Its oscillator benches did not yet carry the analog top's wiring capacitors, which slow the ring by about 0.13% (doc/failures/loop-ss-code-offset.rst), so the fine, bias, hdrstep, hop and power figures of a later sign-off differ from it by about that much. The "development" runs are `signoff sim` runs of the bias bench at tt and the band bench at ss and −40 C on the commit that brought those benches in, with the bias and ring as they stood before their redesign. The rows that still miss, and the parts not built, are listed with their figures in signoff/pending.

| Row of the specification | Limit | tt | ss | ff | Source, bench, run |
|---|---|---|---|---|---|
| Lowest band | ≤ 400 MHz | 279.3 MHz | 296.4 MHz | 291.4 MHz | schematic, dco, 156f85d |
| Highest band | ≥ 800 MHz | 1861.7 MHz | 1630.7 MHz | 2179.4 MHz | schematic, dco, 156f85d |
| Adjacent coarse band overlap | ≥ 0.25 of the fine range | 0.778 | 0.777 | 0.779 | schematic, dco, 156f85d |
| Closed loop reaches and holds lock | locked | locked | locked | locked | model settling run and transistor run from lock, loop, 0d76f04 |
| Static phase error after calibration | ≤ 120 ps | 16.1 ps | 28.5 ps | 10.0 ps | schematic, loop, 0d76f04 |
| Model against transistors, 6 LSB step | ≤ 20% | 42.4% | 14.0% | 18.5% | model and schematic, loop, 0d76f04 |
| TDC DNL before calibration | ≤ 0.5 LSB | 0.07; 0.259 worst of 20 mismatch samples | 0.04 | 0.11 | schematic, tdc, 3e0f068 |
| Output duty cycle at 800 MHz into 200 fF | 45 to 55% | 47.4%; 47.0 to 47.8% over 20 mismatch samples (3e0f068) | 48.1% | 47.4% | schematic, duty, 156f85d |
| Analog power at 800 MHz | ≤ 22 mW | 8.31 mW | | | schematic, power, 3e0f068 |
| Closed-loop bandwidth, every mode and every fine code that drift reaches | 1.5 to 3 MHz | 1.90 to 2.30 MHz | 1.61 to 2.81 MHz | 1.95 to 3.65 MHz | model, 0d76f04 |
| Jitter-transfer peaking | ≤ 2 dB | 0.93 dB | 1.01 dB | 0.92 dB | model, 0d76f04 |
| Relock, worst of the 72 mode changes from codes stored at the other temperature extreme | ≤ 3 us | none of 432 settled in 8 us | none of 432 settled in 8 us | none of 432 settled in 8 us | model, 0d76f04 |
| Integrated jitter, 10 kHz to 25 MHz, worst mode | ≤ 15 ps | 44.0 ps | 35.2 ps | 48.9 ps | model (estimate from simulated sensitivities and device noise, reference noiseless), 0d76f04 |

The lock rows take the specification's two-run form, because the whole transistor deck from a 1 ns step ran 45 to 60 minutes a corner (54 CPU-minutes at tt). The settling run from 1 ns is on the sampled model fitted at the corner in the same run. A run of 60 REF cycles on transistors alone, started in lock with a step of about 6 LSB, shows the divider's count edge by edge and a correction of the right sign, and gives the static phase error and the model agreement. The loop locks at every corner. The model agrees with the transistors within 20% at ss and ff, and misses at tt, where the loop dithers across the fine bank's middle carry and a phase kick of the seven switching lines is not in the model (doc/failures/loop-fine-carry-kick.rst). Relock and the rows that cross temperature fail on the ring's drift room (doc/failures/model-drift-room.rst).

The project's own rows:

| Row | Limit | tt | ss | ff | Bench, run |
|---|---|---|---|---|---|
| TDC LSB | ≤ 45 ps | 27.4 ps | 35.5 ps | 21.7 ps | tdc, 3e0f068 |
| TDC middle code from zero delay | ±40 ps | 6.0 ps | 8.1 ps | 0.0 ps | tdc, 3e0f068 |
| Fine DNL at header 4, coarse 8 | ≤ 0.2 LSB | 0.072 LSB | 0.126 LSB; 0.138 at −40 C | 0.075 LSB | fine, 3e0f068 |
| Fixed-code frequency at its highest over its lowest, −40 to 125 C, worst of headers 1 to 7 | ≤ 1.10 | 1.807 (header 1) | | | bias, development run |
| Fixed-code supply pushing, 1.71 to 1.89 V, worst of headers 1 to 7 | ≤ 20 %/V | 66.4 %/V (header 7) | | | bias, development run |
| Voltage across the header at the top code (hdr 7, c 0, fine 0) | ≥ 0.5 V | | 0.320 V at −40 C | | band, development run |
| Top code (hdr 7, c 0, fine 0) | ≥ 1287 MHz | | 1267 MHz at −40 C | | band, development run |
| Lowest code (hdr 1, c 15, fine 127) at 125 C, 1.71 and 1.89 V | ≤ 380 MHz | | | not run | band |
| Frequency 0.5 us after a header step, worst pair, banks loaded | ≤ 0.1% | 0.022% | 0.021%; 0.022% at −40 C (a `signoff sim` run of commit f5a1ee2's final window) | 0.020% | hdrstep, 3e0f068 |
| Shortest output period through a coarse hop, times f | ≥ 1/1.02 | 0.990 | 0.994 | 0.999 | hop, 3e0f068 |
| Divider release to first edge, N = 16 | 15 to 17 cycles | 15.50 | 15.64 | 15.41 | div, 3e0f068 |
| Least drift room over the modes | ≥ 1 | 0.063 | 0.137 | 0.127 | model, 0d76f04 |
| Largest drift residual over the 72 changes | ≤ 0.25% | 42.5% | 40.8% | 50.2% | model, 0d76f04 |
| Bandwidth calibrated at one extreme, run at the other | 1.5 to 3 MHz | 0.99 to 7.68 MHz | 0.76 to 8.13 MHz | not printed, 9 of 432 loads unstable | model, 0d76f04 |

CPU. The whole .ci/run of commit 5756d86 took 90 minutes on 8 cores, against the 60 minutes of the architecture's budget (signoff/pending, ci_minutes). In the development runs of this release, several at a time on 8 cores, the model bench took 2042, 2138 and 2918 CPU-seconds at tt, ss and ff and the loop bench 1893, 1723 and 2193 (0d76f04), of which its transistor runs took 1000 to 1170. The dco bench took 1501, 1174 and 1857 CPU-seconds, about 40% less than before, because each code's window now holds five cycles of its own band, and a duty run about 100 CPU-seconds, half of before, because the header scan starts in the middle and stops once the target is bracketed (156f85d). The model's own Python takes about 70 CPU-seconds a corner, 3.4 times less than before, with every figure unchanged. The bias bench took 287 CPU-seconds in its development run at tt, and the band bench 39 at ss and −40 C. Each of the other benches takes 1 to 13 minutes of wall time.

## Tools

The project needs these tools on the PATH: `signoff` (the sign-off command), ngspice 45 with its XSPICE code models and the Icarus plug-in for d_cosim, Icarus Verilog 13, Yosys with read_slang, and Python 3.11 with the packages in requirements.txt, which the make targets install. The SKY130 kit is found through $PDK_ROOT.

`signoff run signoff/larvet.toml` judges the project against the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items in signoff/pending, which is printed by every CI run.

## Commands

| Command | What it does |
|---|---|
| `make loop` | Installs the Python packages, runs the loop bench at tt (the settling run on the fitted model and the run on transistors started in lock) and plots the transistor run into doc/lock_transient.png. |
| `make crossings` | Runs the shortest bench of each block once at the corner crossings (ss at −40 C, ff at 125 C and 1.71 V, and each transistor corner with the opposite passives), outside CI, into build/dev/crossings. The results are in doc/crossings.rst. |
| `make check` | The test command. Installs the Python packages, builds the controller from source with Icarus and Yosys, runs the unit tests, prints signoff/pending and runs `signoff run` on every configuration in signoff/. |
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
