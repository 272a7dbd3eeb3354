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

`signoff run` writes the full table with every corner to build/signoff/larvet/spec/table.md, and that table is the record of a release. No block is drawn yet, so every transistor figure is from the schematic (kit devices with junction areas and wire loads from a floorplan estimate), and the loop dynamics are from the sampled model fitted in the same run. Each figure below names its run. The runs "5c837e6", "f06665d" and "b535355" are `signoff sim signoff/larvet.toml BENCH --corner C` on those commits, and "3e0f068" is the clean-clone `signoff run` of that commit, whose blocks and benches for those rows have not changed since. The rows that still miss, and the parts not built, are listed with their figures in signoff/pending.

| Row of the specification | Limit | tt | ss | ff | Source, bench, run |
|---|---|---|---|---|---|
| Lowest band | ≤ 400 MHz | 279.6 MHz | 296.7 MHz | 291.7 MHz | schematic, dco, b535355 |
| Highest band | ≥ 800 MHz | 1864.8 MHz | 1633.3 MHz | 2183.2 MHz | schematic, dco, b535355 |
| Adjacent coarse band overlap | ≥ 0.25 of the fine range | 0.778 | 0.777 | 0.779 | schematic, dco, b535355 |
| Closed loop reaches and holds lock | locked | locked | not locked within the 60-cycle run | locked | model settling run and transistor run from lock, loop, b535355 |
| Static phase error after calibration | ≤ 120 ps | 44.4 ps | not printed | 24.7 ps | schematic, loop, b535355 |
| Model against transistors, 6 LSB step | ≤ 20% | 69.5% | 83.8% | 59.5% | model and schematic, loop, b535355 |
| TDC DNL before calibration | ≤ 0.5 LSB | 0.07; 0.259 worst of 20 mismatch samples | 0.04 | 0.11 | schematic, tdc, 3e0f068 |
| Output duty cycle at 800 MHz into 200 fF | 45 to 55% | 47.4%; 47.0 to 47.8% over 20 mismatch samples | 48.1% | 47.4% | schematic, duty, 3e0f068 |
| Analog power at 800 MHz | ≤ 22 mW | 8.31 mW | | | schematic, power, 3e0f068 |
| Closed-loop bandwidth, every mode and every fine code that drift reaches | 1.5 to 3 MHz | 1.82 to 2.24 MHz | 1.59 to 2.72 MHz | 1.87 to 3.71 MHz | model, 5c837e6 |
| Jitter-transfer peaking | ≤ 2 dB | 0.95 dB | 1.01 dB | 0.94 dB | model, 5c837e6 |
| Relock, worst of the 72 mode changes from codes stored at the other temperature extreme | ≤ 3 us | none of 432 settled in 8 us | none of 432 settled in 8 us | none of 432 settled in 8 us | model, 5c837e6 |
| Integrated jitter, 10 kHz to 25 MHz, worst mode | ≤ 15 ps | 45.7 ps | 34.7 ps | 49.0 ps | model (estimate from simulated sensitivities and device noise, reference noiseless), 5c837e6 |

The lock rows take the specification's two-run form, because the whole transistor deck from a 1 ns step ran 45 to 60 minutes a corner (54 CPU-minutes at tt). The settling run from 1 ns is on the sampled model fitted at the corner in the same run. A run of 60 REF cycles on transistors alone, started in lock with a step of about 6 LSB, shows the divider's count edge by edge and a correction of the right sign, and gives the static phase error and the model agreement. At ss that run ended before the loop had taken up a 0.13% offset between the model's fit and the loop deck (doc/failures/loop-ss-code-offset.rst). Relock and the rows that cross temperature fail on the ring's drift room (doc/failures/model-drift-room.rst).

The project's own rows:

| Row | Limit | tt | ss | ff | Bench, run |
|---|---|---|---|---|---|
| TDC LSB | ≤ 45 ps | 27.4 ps | 35.5 ps | 21.7 ps | tdc, 3e0f068 |
| TDC middle code from zero delay | ±40 ps | 6.0 ps | 8.1 ps | 0.0 ps | tdc, 3e0f068 |
| Fine DNL at header 4, coarse 8 | ≤ 0.2 LSB | 0.072 LSB | 0.126 LSB; 0.138 at −40 C | 0.075 LSB | fine, 3e0f068 |
| Fixed-code frequency spread, −40 to 125 C | ≤ 20% | 18.4% | 19.3% | 16.3% | bias, 3e0f068 |
| Frequency 0.5 us after a header step, worst pair, banks loaded | ≤ 0.1% | 0.022% | 0.021%; 0.022% at −40 C (a `signoff sim` run of commit f5a1ee2's final window) | 0.020% | hdrstep, 3e0f068 |
| Shortest output period through a coarse hop, times f | ≥ 1/1.02 | 0.990 | 0.994 | 0.999 | hop, 3e0f068 |
| Divider release to first edge, N = 16 | 15 to 17 cycles | 15.50 | 15.64 | 15.41 | div, 3e0f068 |
| Least drift room over the modes | ≥ 1 | 0.062 | 0.136 | 0.126 | model, 5c837e6 |
| Largest drift residual over the 72 changes | ≤ 0.25% | 42.6% | 41.0% | 50.4% | model, 5c837e6 (ff: f06665d) |
| Bandwidth calibrated at one extreme, run at the other | 1.5 to 3 MHz | 0.98 to 7.71 MHz | 0.81 to 8.11 MHz | not printed, 9 of 432 loads unstable | model, 5c837e6 (ff: f06665d) |

CPU. The whole .ci/run of commit f5a1ee2 took 87 minutes on 8 cores, and the sign-off of commit 3e0f068 about 460 CPU-minutes, against the 60 minutes of the architecture's budget (signoff/pending, ci_minutes). In this release's development runs, several at a time on 8 cores, the model bench took 2138, 2067 and 2919 CPU-seconds at tt, ss and ff and the loop bench 1947 and 1687 at tt and ss, of which its three transistor runs took 1084 to 1300. The loop bench now fits mode 8's header alone in full, which took its oscillator decks at tt from 760 to 476 CPU-seconds in two runs of the fit before it gained its bend points. The dco bench takes about 40 CPU-minutes a corner, and each of the other benches 1 to 13 minutes of wall time.

## Tools

The project needs these tools on the PATH: `signoff` (the sign-off command), ngspice 45 with its XSPICE code models and the Icarus plug-in for d_cosim, Icarus Verilog 13, Yosys with read_slang, and Python 3.11 with the packages in requirements.txt, which the make targets install. The SKY130 kit is found through $PDK_ROOT.

`signoff run signoff/larvet.toml` judges the project against the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items in signoff/pending, which is printed by every CI run.

## Commands

| Command | What it does |
|---|---|
| `make loop` | Installs the Python packages, runs the loop bench at tt (the settling run on the fitted model and the run on transistors started in lock) and plots the transistor run into doc/lock_transient.png. |
| `make check` | The test command. Installs the Python packages, builds the controller from source with Icarus and Yosys, runs the unit tests, prints signoff/pending and runs `signoff run` on every configuration in signoff/. |
| `signoff sim signoff/larvet.toml BENCH --corner tt` | Runs one bench at one corner while designing (`--samples 0` leaves out mismatch samples). |

## Files

| Folder | Contents |
|---|---|
| spice/ | one block a file, and larvet_analog.spice, the top that the benches include |
| bench/ | the command benches (dco, fine, hop, bias, hdrstep, tdc, div, duty, power, noise, model, loop, logic), their shared run module, the d_cosim harness, and the plot scripts |
| rtl/, tb/ | larvet_ctrl and its parts, the Icarus reset test and the cocotb cases |
| model/ | the sampled loop model (plant, fit, measures, mode changes) and the bit-exact reference of the controller |
| signoff/ | larvet.toml, the locked larvet.limits.toml, and pending |
| tests/ | unit tests of every measurement script and of the controller |
| doc/ | controller reference, design review, loop bring-up, design failure notes, records of design attempts and plots |
