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

`signoff run` writes the full table with every corner to build/signoff/larvet/spec/table.md. No block is drawn yet, so every figure below is from the schematic on transistors (kit devices with junction areas and estimated wire loads). The block figures come from `signoff run signoff/larvet.toml` on commit f13ee63 and from `signoff sim` runs of the same commit. The loop comes from `signoff sim` runs of the release that set the loop gains from the band's mean fine step. The duty cycle comes from `signoff sim` runs of this release, whose duty bench predicts the ring's code from eleven measured codes and retunes it at most once. Rows that need the sampled loop model, the controller's full bench or the OpenROAD flow are not built yet and are listed in signoff/pending.

| Row of the specification | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| Lowest band | ≤ 400 MHz | 289.7 MHz | 226.1 MHz | 433.5 MHz, missed | dco |
| Highest band | ≥ 800 MHz | 1340.6 MHz | 1120.0 MHz | 1642.7 MHz | dco |
| Adjacent coarse band overlap | ≥ 0.25 of the fine range | 0.434 | 0.603 | none, fine bank reverses at −40 C | dco |
| Closed loop reaches and holds lock from a phase error | locked | not settled 64 cycles after lock (0.26 LSB) | locked from 741 ps | not run yet | loop |
| Static phase error after lock | ≤ 120 ps | none printed (11.6 ps over the last 20 cycles) | 28.7 ps | not run yet | loop |
| TDC DNL, 20 mismatch samples at tt | ≤ 0.5 LSB | 0.259 LSB worst | | | tdc |
| TDC DNL at the corners | ≤ 0.5 LSB | 0.040 LSB | 0.042 LSB | 0.110 LSB | tdc |
| Output duty cycle at 800 MHz, 20 mismatch samples | 45 to 55% | 48.9 to 49.9% (sigma 0.28%) | | 48.3 to 50.3% in the 8 samples that found a code, run outside CI | duty |
| Output duty cycle at 800 MHz | 45 to 55% | 49.7% | 49.9% | 49.8% | duty |
| Analog power at 800 MHz | ≤ 22 mW | 6.89 mW | | | power |
| Relock, bandwidth, peaking, jitter, model agreement | | not built | | | model |

The project's own rows:

| Row | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| TDC LSB | ≤ 45 ps | 27.4 ps | 35.5 ps | 21.7 ps | tdc |
| Fixed-code frequency spread, −40 to 125 C | ≤ 20% | 3.3% | 5.5% | 6.7% | bias |
| Bias start-up at −40 C, 125 C and the corner's temperature | starts | yes | yes | yes | bias |
| Frequency 0.5 us after a header step, worst pair of headers, banks loaded | ≤ 0.1% | 0.0044% | 0.039% | 0.0044% | hdrstep |
| The same at ss and −40 C | ≤ 0.1% | | 0.0095% | | hdrstep |
| Divider counts N = 8 to 16 at 2 GHz | exact | yes (f_max ≥ 2.5 GHz) | yes (≥ 2.0 GHz) | yes (≥ 3.0 GHz) | div |
| Divider release to first edge, N = 16 | 15 to 17 cycles | 15.50 | 15.64 | 15.41 | div |
| Coarse codes monotonic, port polarity | correct | yes | yes | no at −40 C | dco |

In the loop bench the controller's RTL runs in ngspice through d_cosim (Icarus) inside the warm-start harness, and every analog block is on transistors. The run starts from the entry that the controller reference's own cold start stores for mode 8 on the model fitted in the same run (hdr, coarse, fine, Kp and Ki), with DIV 1 ns behind REF, and ends 96 reference cycles after the controller raises locked. A second transistor run of 60 cycles from the same entry starts 6 LSB inside the TDC window, and both are compared with the model's response (doc/loop_bring_up.rst). `make loop` redraws the lock transient at tt in doc/lock_transient.png.

## Tools

The project needs these tools on the PATH: `signoff` (the sign-off command), ngspice 45 with its XSPICE code models and the Icarus plug-in for d_cosim, Icarus Verilog 13, Yosys with read_slang, and Python 3.11 with the packages in requirements.txt, which the make targets install. The SKY130 kit is found through $PDK_ROOT.

`signoff run signoff/larvet.toml` judges the project against the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items in signoff/pending, which is printed by every CI run.

## Commands

| Command | What it does |
|---|---|
| `make loop` | Installs the Python packages, runs the closed loop on transistors at tt (mode 8, 800 MHz, from preset codes with DIV 1 ns behind REF) and plots the lock transient into doc/lock_transient.png. |
| `make check` | The test command. Installs the Python packages, builds the controller from source with Icarus and Yosys, runs the unit tests, prints signoff/pending and runs `signoff run` on every configuration in signoff/. |
| `signoff sim signoff/larvet.toml BENCH --corner tt` | Runs one bench at one corner while designing (`--samples 0` leaves out mismatch samples). |

## Files

| Folder | Contents |
|---|---|
| spice/ | one block a file, and larvet_analog.spice, the top that the benches include |
| bench/ | the command benches (dco, bias, tdc, div, duty, power, loop), their shared run module, the d_cosim harness, and the plot scripts |
| rtl/, tb/ | larvet_ctrl and its parts, the Icarus reset test and the cocotb cases |
| model/ | the bit-exact reference of the controller's datapath |
| signoff/ | larvet.toml, the locked larvet.limits.toml, and pending |
| tests/ | unit tests of every measurement script and of the controller |
| doc/ | controller reference, design review, loop bring-up, design failure notes, records of design attempts and plots |
