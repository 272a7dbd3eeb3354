Controller loop logic
=====================

larvet_ctrl is synthesisable SystemVerilog clocked by the 50 MHz reference (clk_ref). This version contains the parts that act in the closed loop: the reset and enable synchronisers, a fixed start-up hold that releases the divider, the TDC capture, the PI filter with its first-order sigma-delta modulator, and lock detection. The sequencer, band search, gain calibration, drift tracking and mode registers are not yet part of the design, so the codes come from preset inputs.

The source is rtl/larvet_ctrl.sv with the submodules larvet_sync, larvet_loop_filter and larvet_lock_detect. model/controller.py is a bit-exact Python reference of the datapath and the lock detector, one call per PI update.

Ports
-----

======================  =========  =====  ==============================================================
Port                    Direction  Width  Function
======================  =========  =====  ==============================================================
clk_ref                 in         1      50 MHz reference, the only clock used
rst_n                   in         1      active-low reset, asserted asynchronously
en                      in         1      enable, synchronised by two flops
tdc_q                   in         16     TDC code, thermometer of the taps that DIV has passed
clk_div                 in         1      divided clock, not used by the loop logic yet
hdr_preset              in         3      header code loaded at start-up
c_preset                in         4      coarse code loaded at start-up
fine_preset             in         7      fine code and integral loaded at start-up
kp                      in         12     proportional gain, unsigned Q2.10
ki                      in         12     integral gain, unsigned Q0.16
ndiv_preset             in         5      divide ratio N loaded at start-up
bias_en                 out        1      bias enable
hdr                     out        3      header code to larvet_ring
c                       out        4      coarse bank code to larvet_ring
fine                    out        7      fine bank code to larvet_ring, from the sigma-delta modulator
ndiv                    out        5      divide ratio to larvet_div
div_rst                 out        1      divider reset, high until the loop starts
locked                  out        1      lock detected
lock_lost               out        1      lock lost after lock, held until en falls
lock_fail               out        1      no lock within the pull-in time-out, held until en falls
======================  =========  =====  ==============================================================

Until the loop starts (in reset and through the start-up hold), hdr, c, fine and ndiv show hdr_preset, c_preset, fine_preset and ndiv_preset directly, so that an analog bench finds its operating point at the preset codes. The presets are static settings and must be known whenever rst_n is low. Every other output is a flop with an asynchronous reset and is known while rst_n is low, whatever the other inputs. Their reset values are bias_en = 0, div_rst = 1, and 0 on locked, lock_lost and lock_fail.

Reset and start-up
------------------

rst_n clears a two-flop synchroniser asynchronously, and its output resets the rest of the design, so the reset is released on a clk_ref rising edge two cycles after rst_n rises. en passes a second two-flop synchroniser. On the first rising edge with the synchronised enable high, bias_en rises, hdr, c and ndiv take their presets, the integral is loaded with fine_preset and a zero fraction, and fine is set to fine_preset. The presets are reloaded on every cycle of the hold, and they are frozen when the loop starts.

div_rst falls on the rising edge RELEASE_CYCLES cycles after the one that raised bias_en (parameter RELEASE_CYCLES, 16 by default, 320 ns). The TDC code of that release edge is discarded because the divider was still held when it was taken, so the first PI update is made on the second rising edge after the release with the code of the first. When en falls, the design returns to its reset state on the next clk_ref edge after the synchroniser.

Capture and update timing
-------------------------

The TDC takes its code on the REF rising edge. larvet_ctrl counts the ones of tdc_q and stores e = ones − 8 on the following falling edge, half a cycle later. Counting ones rather than decoding the thermometer limits the error of a bubble to one LSB. The PI filter, the modulator and the lock detector use that e on the next rising edge, so a code taken on REF edge n sets fine after REF edge n + 1 (one REF cycle of latency).

Note that the path from the e register (falling edge) to the integral, residue and fine registers (rising edge) is a half-cycle path of 10 ns.

Fixed-point formats
-------------------

===================  ======================  ============  ===============================================
Quantity             Format                  Range         Rule
===================  ======================  ============  ===============================================
e                    signed integer, 5 bits  −8 to +8      ones(tdc_q) − 8
kp                   unsigned Q2.10          0 to 3.999    value kp/1024
ki                   unsigned Q0.16          0 to 0.0625   value ki/65536
integral             signed Q8.16, 25 bits   0 to 127.0    integral + ki·e, clamped to [0, 127·2\ :sup:`16`]
fine_value           signed Q8.16, 25 bits   −32 to 159    new integral + kp·e·2\ :sup:`6`
residue              unsigned Q0.16          0 to 1        low 16 bits of fine_value + residue
fine                 unsigned, 7 bits        0 to 127      (fine_value + residue) >> 16, clamped to [0, 127]
===================  ======================  ============  ===============================================

A positive e means that DIV leads REF and the DCO is fast. A fine bit at 1 loads the ring and lowers its frequency, so the filter adds e to the fine code. The integral is clamped at every update, so it cannot wind up while the TDC saturates. The modulator is first-order error feedback on the 16 fractional bits. Its residue keeps running while fine is clamped.

Lock detection
--------------

The lock detector acts on every PI update.

=========  =======================================================================================
Output     Rule
=========  =======================================================================================
locked     rises on the 64th consecutive update with \|e\| ≤ 2, and stays high until lock_lost fires
lock_lost  armed once locked has risen, fires on the 8th consecutive update with e = −8 or +8 (code 0 or 16), and clears locked
lock_fail  set on the 500th update (10 us) if locked has not risen by then
=========  =======================================================================================

After lock_lost, the in-window count starts again, so locked can rise a second time while lock_lost stays high. lock_lost and lock_fail are cleared only when en falls or by reset.

Verification
------------

``python3 -m pytest -q tests/test_controller.py`` compiles the RTL with Icarus 13 (``-g2012 -Wall``, no warning allowed), runs the reset test and the cocotb cases with Icarus, synthesises the design with Yosys, and runs the d_cosim smoke deck. Every file under rtl/ begins with a timescale, because d_cosim needs one.

The reset test (tb/larvet_ctrl_reset_tb.sv) holds rst_n low with every input and the clock unknown, then releases it with known inputs (clk_div stays unknown) and runs 60 REF cycles. It samples the outputs after every clock edge and prints unknown_outputs, the largest number of output bits found at x or z. It exits non-zero if the simulation cannot run or div_rst is never released.

The cocotb cases are in tb/larvet_ctrl_cases.py.

==========================  ============================================================================
Case                        Check
==========================  ============================================================================
ones_count_with_bubble      e equals ones − 8 for every thermometer code and for codes with bubbles
pi_update_matches_model     fine, integral and the lock outputs equal model/controller.py at every one of 400 updates with random codes and gains (fixed seed)
integral_clamp              the integral stops at exactly 127·2\ :sup:`16` and 0, and leaves either rail on the first update of the opposite sign
sigma_delta_mean            a constant fraction of 0.25 gives fine codes of 40 and 41 with a mean within 0.01 of 40.25 over 1024 updates
positive_error_raises_fine  a constant e = +3 raises the integral at every update and puts fine above its preset
lock_and_lock_lost_timing   in a closed loop around a phase integrator, locked rises on exactly the 64th in-window update, and lock_lost fires on the 8th saturated update in a row but not the 7th
lock_fail_timeout           with a target beyond the fine range, lock_fail rises on exactly the 500th update and the integral rests on its upper rail
==========================  ============================================================================

Each case fails when the sign of e is inverted in the RTL (e = 8 − ones), and so does the d_cosim smoke test. An inversion of the proportional term alone is caught by every case except ones_count_with_bubble. An inversion of the integral term alone is caught by every case except ones_count_with_bubble and sigma_delta_mean, whose ki is 0. The reset test does not depend on the sign.

Results from the RTL, with no kit devices and no corner:

========================================  ================================================  ===============
Figure                                    Run                                               Value
========================================  ================================================  ===============
unknown_outputs                           reset test in Icarus 13                           0
cocotb cases passed                       tests/test_controller.py in Icarus 13             7 of 7
generic cells after synthesis             Yosys 0.69, read_slang, synth -top larvet_ctrl    1403
flip-flops among them                     same run                                          99
latches                                   same run                                          0
========================================  ================================================  ===============

Co-simulation in ngspice
------------------------

``sh bench/cosim/build.sh`` compiles ``rtl/*.sv`` with larvet_ctrl as the only root into build/rtl/larvet_ctrl.vvp. A bench loads it with a d_cosim instance whose model sets ``simulation="ivlng"`` and ``sim_args=["build/rtl/larvet_ctrl.vvp"]``, so ngspice must be started in the repository root. d_cosim takes the ports of the first root module in the image, which is why nothing else is compiled with it.

d_cosim lists the input ports in declaration order in its first vector and the output ports in declaration order in its second. Each bus is expanded most significant bit first, so tdc_q takes 16 nodes from tdc_q[15] down to tdc_q[0]. That gives 63 input nodes and 24 output nodes:

* inputs: clk_ref, rst_n, en, tdc_q[15:0], clk_div, hdr_preset[2:0], c_preset[3:0], fine_preset[6:0], kp[11:0], ki[11:0], ndiv_preset[4:0]
* outputs: bias_en, hdr[2:0], c[3:0], fine[6:0], ndiv[4:0], div_rst, locked, lock_lost, lock_fail

The smoke deck bench/cosim/smoke.sp drives clk_ref at 50 MHz and the code 0000_0111_1111_1111 (e = +3) from PULSE and PWL sources with 100 ps edges behind 300 Ω into 10 fF, and brings every output back to an analog node through dac_bridges loaded with 2 fF. The presets are hdr 6, c 12, fine 64, ndiv 16, kp 338 and ki 2048. They are chosen asymmetric, so a reversed bus order shows up as a wrong code.

==============  ============================================================================
Element         Setting
==============  ============================================================================
adc_bridge      in_low = in_high = 0.9 V, rise_delay = fall_delay = 10 ps
d_cosim         delay = 100 ps
dac_bridge      out_low = 0, out_high = 1.8 V, out_undef = 0.9 V, input_load = 1 fF, t_rise = t_fall = 100 ps
transient       tran 20p 2u, so the largest time step is 20 ps
==============  ============================================================================

The adc_bridge thresholds must be equal, because a bridge with a band between them passes an edge as 0, x, 1, and Verilog counts both transitions as rising edges of clk_ref.

Results of the smoke deck (RTL in d_cosim, no kit devices, no corner):

===============================================  ======================
Figure                                           Value
===============================================  ======================
hdr, c and ndiv read back at 1 us                6, 12 and 16
div_rst falling edge (half swing)                445.2 ns
fine before the first update (400 ns)            64
fine after 1, 26 and 76 updates (0.5, 1, 2 us)   65, 67 and 72
the same from model/controller.py                65, 67 and 72
wall time of 1 us, ngspice 45 with d_cosim       2.8 s (1.7 s user, 1.0 s system, 51,744 time points)
wall time of 1 us, same deck without d_cosim     1.3 s
===============================================  ======================

d_cosim therefore costs about 30 us of CPU per time point, most of it as system time.
