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

`signoff run` writes the full table with every corner to build/signoff/larvet/spec/table.md, and that table is the record of a release. No block is drawn yet, so every transistor figure is from the schematic (kit devices with junction areas and wire loads from a floorplan estimate), and the loop dynamics are from the sampled model fitted in the same run. Unless a row says otherwise, every figure is from the `signoff run` of `bash .ci/run` on a clean clone of commit 76483f2, which holds this release's circuits and benches (the commits after it change documents and signoff/pending only). The rows that still miss, and the parts not built, are listed with their figures in signoff/pending.

| Row of the specification | Limit | tt | ss | ff | Source, bench |
|---|---|---|---|---|---|
| Lowest band | ≤ 400 MHz | 222.7 MHz | 163.8 MHz | 343.7 MHz | schematic, dco |
| Highest band | ≥ 800 MHz | 1645 MHz | 1222 MHz | 2408 MHz | schematic, dco |
| Adjacent coarse band overlap | ≥ 0.25 of the fine range | 0.779 | 0.779 | 0.779 | schematic, dco |
| Closed loop reaches and holds lock | locked | locked | locked | not locked (listed) | model settling run and transistor run from lock, loop |
| Static phase error after calibration | ≤ 120 ps | 12.4 ps | 42.2 ps | none, not locked | schematic, loop |
| Model against transistors, 6 LSB step | ≤ 20% | 13.1% | 21.2% | 129% | model and schematic, loop |
| TDC DNL before calibration | ≤ 0.5 LSB | 0.040; 0.259 worst of 20 mismatch samples | 0.042 | 0.110 | schematic, tdc |
| Output duty cycle at 800 MHz into 200 fF | 45 to 55% | 47.3% | 48.1% | 47.7% | schematic, duty |
| Analog power at 800 MHz | ≤ 22 mW | 7.30 mW | | | schematic, power |
| Closed-loop bandwidth, every mode | 1.5 to 3 MHz | 1.98 to 2.22 MHz | 1.97 to 2.54 MHz | 1.85 to 3.33 MHz | model |
| Jitter-transfer peaking | ≤ 2 dB | 0.92 dB | 0.92 dB | 0.94 dB | model |
| Relock, worst of the 72 mode changes from codes stored at the other temperature extreme | ≤ 3 us | 420 of 432 unsettled in 8 us | 403 of 432 | 431 of 432 | model |
| Integrated jitter, 10 kHz to 25 MHz, worst mode | ≤ 15 ps (stretch 10 ps) | 9.13 ps | 10.44 ps | 8.96 ps | model (estimate from simulated sensitivities and device noise, reference noiseless) |

The lock rows take the specification's two-run form: the settling run from a 1 ns step on the sampled model fitted at the corner, and a run of 60 REF cycles on transistors alone, started in lock with a step of about 6 LSB. At ff, mode 8 now sits in header 2, and the transistor ring there runs about 0.15% faster than the fit, so the run does not lock within its 60 cycles (doc/failures/loop-ff-header-offset.rst). The jitter row is met at every corner, because the bias's devices are larger and vbp is filtered at about 45 kHz, and the model now follows the simulated slow spectrum. Relock and the rows that cross temperature still fail on drift (doc/attempts).

The project's own rows:

| Row | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| TDC LSB | ≤ 45 ps | 27.4 ps | 35.5 ps | 21.7 ps | tdc |
| TDC middle code from zero delay | ±40 ps | 6.0 ps | 8.1 ps | 0.0 ps | tdc |
| Fine DNL at header 4, coarse 8 | ≤ 0.2 LSB | 0.026 LSB | 0.087 LSB; 0.146 at −40 C | 0.101 LSB | fine |
| Fixed-code max/min, −40 to 125 C, worst of headers 1 to 7 at c 8, fine 64 | ≤ 1.10 | 1.189 (header 1) | 1.221 (header 1) | 1.143 (header 1) | bias |
| Fixed-code supply pushing, 1.71 to 1.89 V, worst header | ≤ 20 %/V | 36.0 %/V | 20.5 %/V | 59.2 %/V | bias |
| Voltage across the header at the top code | ≥ 0.5 V | | 0.472 V; 0.362 V at −40 C | | band |
| Top code (hdr 7, c 0, fine 0) | ≥ 1287 MHz | | 1222 MHz; 1121 MHz at −40 C | | band |
| Lowest code at 125 C, 1.71 and 1.89 V | ≤ 380 MHz | | | 380.2 and 397.9 MHz | band |
| Frequency 0.5 us after a header step, worst pair, banks loaded | ≤ 0.1% | 0.013% | 0.032%; 0.027% at −40 C | 0.012% | hdrstep |
| Shortest output period through a coarse hop, times f | ≥ 1/1.02 | 0.991 | 0.992 | 0.992 | hop |
| Divider release to first edge, N = 16 | 15 to 17 cycles | 15.50 | 15.64 | 15.41 | div |
| Least drift room over the modes | ≥ 1 | 0.590 | 0.478 | 0.180 | model |
| Largest drift residual over the 72 changes | ≤ 0.25% | 8.78% | 7.73% | 5.59% | model |
| Bandwidth calibrated at one extreme, run at the other | 1.5 to 3 MHz | 0.79 to 5.60 MHz | 0.75 to 6.16 MHz | 0.78 to 6.70 MHz | model |

CPU. The whole .ci/run of commit 76483f2 took 99 minutes on 8 cores for signoff/larvet.toml, with 700 CPU-minutes of user time, against the architecture's 60 minutes (signoff/pending, ci_minutes). It has not been run on two cores. CPU-seconds at tt, as the benches print them: dco 2978, model 2885, loop 2400, bias 702, noise 473 (a `signoff sim` run of the same commit), duty 110 a run, band about 55 a point. The fine, hdrstep, hop, div, tdc, power and logic benches do not print their CPU. With three cycles a band-table point and the divider's clock input in place of the divider in the block runs, `signoff sim` at tt on commit db8df69 gave dco 770 (655 at ss and -40 C), model 1056 (861 at ss) and duty 80 to 91 a run, with every figure within the tolerances of the results above.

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
