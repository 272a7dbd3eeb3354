Doubled clock edges through adc_bridge
======================================

In the first d_cosim smoke run, bias_en rose two cycles early and div_rst fell after about half of the start-up hold. The adc_bridge had in_low = 0.6 V and in_high = 1.2 V, and it reported every clk_ref edge as 0 to x and then x to 1 while the 100 ps ramp crossed that band. Verilog treats both transitions as a posedge, so every counter in larvet_ctrl ran at twice the rate. The bridges that feed the controller now use a single threshold (in_low = in_high = 0.9 V), and the smoke test checks the release time and the fine codes against the model.
