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

Status of this release. Each figure names the bench and corner that made it and whether it comes from transistors (schematic with junction areas and estimated wire loads), an extracted layout or the model. The full table with every corner is written by `signoff run` to build/signoff/larvet/spec/table.md.

RESULTS_TABLE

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
| bench/ | the command benches (dco, bias, tdc, div, duty, power, loop), their shared run module, the stand-ins used to bring the loop up, and the plot scripts |
| rtl/, tb/ | larvet_ctrl and its parts, the Icarus reset test and the cocotb cases |
| model/ | the bit-exact reference of the controller's datapath |
| signoff/ | larvet.toml, the locked larvet.limits.toml, and pending |
| tests/ | unit tests of every measurement script and of the controller |
| doc/ | controller reference, design review, loop bring-up, design failure notes and plots |
