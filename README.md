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

`signoff run` writes the full table with every corner to build/signoff/larvet/spec/table.md, and that table is the record of a release. No block is drawn yet, so every transistor figure is from the schematic (kit devices with junction areas and wire loads from a floorplan estimate), and the loop dynamics are from the sampled model fitted in the same run. Unless a row says otherwise, every figure is from the `signoff run` of `bash .ci/run` on a clean clone of commit 6312e3b, the first with the four-segment ring and the bias trim, which took 4992 s on the eight cores of this machine. That run stopped at two items that the next commits mend: one of the 20 duty mismatch samples at tt, whose header scan refused a header pair of equal current that mismatch had put 1.04% apart, and the vbp filter fault, whose patch no longer applied to the bias. Both were run again on the mended commit (below). The rows that still miss, and the parts not built, are listed in signoff/pending.

| Row of the specification | Limit | tt | ss | ff | Source, bench |
|---|---|---|---|---|---|
| Lowest band | ≤ 400 MHz | 216.4 MHz | 159.2 MHz | 323.0 MHz | schematic, dco |
| Highest band | ≥ 800 MHz | 1800 MHz | 1331 MHz | 2550 MHz | schematic, dco |
| Adjacent coarse band overlap | ≥ 0.25 of the fine range | 0.618 | 0.545 | 0.591 | schematic, dco |
| Closed loop reaches and holds lock | locked | locked | locked | locked | model settling run and transistor run from lock, loop |
| Static phase error after calibration | ≤ 120 ps | 18.1 ps, settled | not read: the run's last two 20-cycle means differ by 0.24 LSB | 18.5 ps, settled | schematic, loop |
| Model against transistors, 6 LSB step | ≤ 20% | 17.9% | 23.1% | 23.9% | model and schematic, loop |
| TDC DNL before calibration, worse of the two sweep orders | ≤ 0.5 LSB | 0.069; 0.293 worst of 20 mismatch samples | 0.073 | 0.110 | schematic, tdc (`signoff sim` of the driven-feedback flop) |
| Output duty cycle at 800 MHz into 200 fF | 45 to 55% | 47.85%; 47.46 to 48.17% over 20 mismatch samples (`signoff sim` on commit 83a8fa1) | 48.64% | 47.89% | schematic, duty |
| Analog power at 800 MHz | ≤ 22 mW | 9.14 mW | | | schematic, power |
| Closed-loop bandwidth, every mode | 1.5 to 3 MHz | 1.88 to 2.21 MHz | 1.25 to 2.49 MHz | 1.90 to 2.73 MHz | model |
| Jitter-transfer peaking | ≤ 2 dB | 0.94 dB | 1.14 dB | 0.93 dB | model |
| Relock, worst of the 72 mode changes from codes stored at the other temperature extreme | ≤ 3 us | unsettled in the 8 us window | as tt | as tt | model |
| Integrated jitter, 10 kHz to 25 MHz, worst mode | ≤ 15 ps (stretch 10 ps) | 9.03 ps | 10.38 ps | 8.42 ps | model (estimate from simulated sensitivities and device noise, reference noiseless) |

The lock rows take the specification's two-run form: the settling run from a 1 ns step on the sampled model fitted at the corner, and a run on transistors alone, started in lock with a step of about 6 LSB, as long as the model's own run from that step needs to settle (56 to 96 REF cycles). The static phase error is read only where the transistor run has settled. At ss the run limit-cycles over about 17 REF cycles between −14 and +31 ps, so it is not read there. The model's DCO fit now scales the fine weights with the coarse code and checks itself at mode 8's stored code, off every fitted row (−0.005, 0.005 and 0.002% at tt, ss and ff), so the 887 ppm offset that gave 102% agreement at ff is gone. The agreement misses at ss and ff by 3 to 4 points. The bandwidth misses at ss in mode 0, which sits in header 4, where the unary fine lines weigh about 1.4% less than 16 binary units and the local step at their carries falls by 20 to 30%. The same carries set the fine DNL rows below.

Jitter is set by quantisation more than by device noise. The noise bench runs the loop model on its own spectra at 400 MHz (tt, commit f28a09d): device noise alone gives 6.3 ps (ring 4.6, header and bias 4.0), the TDC and ΣΔ without device noise 5.9 ps, and all together 9.2 ps, worst of four seeds (doc/phase_noise.rst). At ss the TDC's 35.5 ps LSB alone gives 9.6 ps, so the 10 ps stretch is missed there. The planted fault that leaves the vbp filter's capacitor out reads 16.48 ps at tt and 17.45 ps at ss on the noise bench's row (`signoff sim` of the noise bench with tests/faults/vbp_filter_cap.patch applied to commit 83a8fa1), against 9.18 and 10.46 ps, and is caught. The other two planted faults were caught in the sign-off of 6312e3b.

The project's own rows:

| Row | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| Loop jitter on the noise bench's spectra, 400 MHz | ≤ 15 ps | 9.18 ps | 10.46 ps | 8.33 ps | noise (model on simulated spectra, estimate) |
| TDC LSB, worse of the two sweep orders | ≤ 45 ps | 27.4 ps | 35.1 ps | 21.7 ps | tdc (as the DNL row) |
| TDC middle code from zero delay, the order farther from zero | ±40 ps | 0.0 ps | 0.0 ps | −2.2 ps | tdc (as the DNL row) |
| Fine DNL at header 3, coarse 8 | ≤ 0.1 LSB | 0.037 LSB | 0.207 LSB | 0.164 LSB | fine |
| Fine DNL, worst header holding a mode, −40 C and 125 C | ≤ 0.1 LSB each | not run at tt | 0.143 and 0.212 LSB | 0.165 and 0.214 LSB | fine_ends |
| Fixed-code max/min, −40 to 125 C, worst of headers 1 to 15 | ≤ 1.10 | 1.069 | 1.113 | 1.086 | bias |
| Fixed-code supply pushing, 1.71 to 1.89 V, worst header | ≤ 20 %/V | 22.7 %/V | 20.2 %/V | 25.3 %/V | bias |
| Voltage across the header at the top code, ss | ≥ 0.5 V | | 0.573 V; 0.502 V at −40 C | | band |
| Voltage across the header at the top code, ff, −40 and 125 C, 1.71 and 1.89 V | ≥ 0.5 V | | | 0.452 V at −40 C and 1.71 V; 0.503 to 0.637 V elsewhere | band |
| Top code (hdr 15, c 0, fine 0), ss | ≥ 1287 MHz | | 1332 MHz; 1364 MHz at −40 C | | band |
| Lowest code at ff, 125 C, 1.71 and 1.89 V | ≤ 380 MHz | | | 330.4 and 341.9 MHz | band |
| Frequency 0.5 us after a header step, worst pair | ≤ 0.1% | | 0.051%; 0.049% at −40 C | | hdrstep |
| Shortest output period through a coarse hop, times f | ≥ 1/1.02 | 0.993 | 0.993 | 0.994 | hop |
| Divider release to first edge, N = 16 | 15 to 17 cycles | 15.50 | 15.64 | 15.41 | div |
| Least drift room over the modes | ≥ 1 | 0.41 | 1.79 | 0.17 | model |
| Largest drift residual over the 72 changes | ≤ 0.25% | 3.90% | 5.57% | 4.19% | model |
| Bandwidth calibrated at one extreme, run at the other | 1.5 to 3 MHz | 0.88 to 6.01 MHz | 0.83 to 5.79 MHz | 0.86 to 5.95 MHz | model |

The trim's count at hdr 9, c 8, fine 64 picks code 1 at tt, 2 at ss and 0 at ff at both temperature extremes on the fitted ring (the model bench's trim_code_ok), the codes that the benches drive. The band ends, the top band and the headroom at ss are met, and the headroom at ff misses at its cold, low-supply end, where a third trim section that only code 0 leaves in series reads 0.509 V (doc/attempts/header_headroom_ff_1.txt). The bias mirror carries about 8 %/V of the supply pushing, so it is not cascoded. The low headers step by 1.4 and 1.7 in current, their spans overlap by only 1.05, and the modes at tt and ff that sit there leave too little drift room.

### CPU

CPU-seconds of each bench in the sign-off of 6312e3b, as the bench prints them, with eight benches side by side on eight cores, which inflates each bench's CPU against a quiet run. The whole .ci/run took 4992 s, against the architecture's aim of 30 minutes and 60 for this machine. The cuts that brought the three-segment ring's sign-off down are in doc/cpu.md.

| Bench | tt | ss | ff |
|---|---|---|---|
| loop | 2514 | 3320 | 2754 |
| model | 1970 | 2226 | 2192 |
| dco | 1327 | 1325 | 1445 |
| fine_ends | | 2179 | 1065 |
| bias | 740 | 721 | 802 |
| noise | 661 | 632 | 737 |
| hdrstep | | 955 (and −40 C) | |
| power | 250 | | |
| fine | 83 | 84 | 96 |
| duty | 34 | 31 | 46 |
| band | | 32 | |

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
| doc/ | controller reference, design review, loop bring-up, sign-off CPU and its cuts, design failure notes, records of design attempts and plots |
