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

`signoff run` writes the full table with every corner to build/signoff/larvet/spec/table.md, and that table is the record of a release. No block is drawn yet, so every transistor figure is from the schematic (kit devices with junction areas and wire loads from a floorplan estimate), and the loop dynamics are from the sampled model fitted in the same run. The figures below are from the clean-clone `signoff run` of commit 3e0f068; the commit after it changed only the header-step bench's final window (which had read too few cycles at ss, −40 C) and the model bench's time-out. The rows that still miss, and the parts not built, are listed with their figures in signoff/pending.

| Row of the specification | Limit | tt | ss | ff | Source, bench |
|---|---|---|---|---|---|
| Lowest band | ≤ 400 MHz | 279.6 MHz | 296.7 MHz | 291.7 MHz | schematic, dco |
| Highest band | ≥ 800 MHz | 1864.6 MHz | 1633.2 MHz | 2182.7 MHz | schematic, dco |
| Adjacent coarse band overlap | ≥ 0.25 of the fine range | 0.778 | 0.777 | 0.779 | schematic, dco |
| Closed loop reaches and holds lock | locked | locked | locked | locked | model settling run and transistor run from lock, loop |
| Static phase error after calibration | ≤ 120 ps | 27.8 ps | 70.7 ps | 29.0 ps | schematic, loop |
| Model against transistors, 6 LSB step | ≤ 20% | 70.1% | 65.1% | 49.3% | model and schematic, loop |
| TDC DNL before calibration | ≤ 0.5 LSB | 0.07; 0.259 worst of 20 mismatch samples | 0.04 | 0.11 | schematic, tdc |
| Output duty cycle at 800 MHz into 200 fF | 45 to 55% | 47.4%; 47.0 to 47.8% over 20 mismatch samples | 48.1% | 47.4% | schematic, duty |
| Analog power at 800 MHz | ≤ 22 mW | 8.31 mW | | | schematic, power |
| Integrated jitter, 10 kHz to 25 MHz, worst mode | ≤ 15 ps | 43.9 ps | not printed | timed out (46.7 ps in the run of commit 3a289b9) | model (estimate from simulated sensitivities and device noise, reference noiseless) |
| Bandwidth, peaking and relock after calibration | 1.5 to 3 MHz, ≤ 2 dB, ≤ 3 us | not printed | not printed | not printed | model |

The lock rows take the specification's two-run form, because the whole transistor deck from a 1 ns step ran 45 to 60 minutes a corner (54 CPU-minutes at tt): the settling run from 1 ns is on the sampled model fitted at the corner in the same run, and a run of 60 REF cycles on transistors alone, started in lock with a step of about 6 LSB, shows the divider's count edge by edge and a correction of the right sign, and gives the static phase error and the model agreement. The model's bandwidth, peaking and relock are not printed, because the cold start on the fitted model leaves some modes with range_fail and no change from codes stored at the other temperature extreme settles (signoff/pending).

The project's own rows, from the same run:

| Row | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| TDC LSB | ≤ 45 ps | 27.4 ps | 35.5 ps | 21.7 ps | tdc |
| TDC middle code from zero delay | ±40 ps | 6.0 ps | 8.1 ps | 0.0 ps | tdc |
| Fine DNL at header 4, coarse 8 | ≤ 0.2 LSB | 0.072 LSB | 0.126 LSB; 0.138 at −40 C | 0.075 LSB | fine |
| Fixed-code frequency spread, −40 to 125 C | ≤ 20% | 18.4% | 19.3% | 16.3% | bias |
| Frequency 0.5 us after a header step, worst pair, banks loaded | ≤ 0.1% | 0.022% | 0.021%; 0.022% at −40 C (a `signoff sim` run of the final window) | 0.020% | hdrstep |
| Shortest output period through a coarse hop, times f | ≥ 1/1.02 | 0.990 | 0.994 | 0.999 | hop |
| Divider release to first edge, N = 16 | 15 to 17 cycles | 15.50 | 15.64 | 15.41 | div |

CPU of that run, on 8 cores: 98 minutes of sign-off, about 460 CPU-minutes. The loop bench took 51, 48 and 42 CPU-minutes at tt, ss and ff, the model bench 49 and 44 at tt and ss (ff ran out of its 60-minute time-out while every core was busy), and the dco bench about 40 a corner; each of the other runs took 1 to 8 minutes of wall time, and hdrstep 8 to 13. The sign-off's aim of 30 minutes is not met (signoff/pending, ci_minutes).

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
