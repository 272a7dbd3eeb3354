* behavioural stand-ins with the ports of the real cells, for bringing the loop up

* 800.5 MHz at hdr 4, c 8, fine 64, with 0.08 % a fine code and 4.5 % a coarse code
.subckt larvet_ring vdd vss vbp hdr0 hdr1 hdr2 c0 c1 c2 c3 f0 f1 f2 f3 f4 f5 f6 osc vring
bcontrol control vss v = max(0.1, 0.8005 * (1 + 0.25 * (u(v(hdr0) - 0.9) + 2 * u(v(hdr1) - 0.9) + 4 * u(v(hdr2) - 0.9) - 4))
+ * (1 - 0.045 * (u(v(c0) - 0.9) + 2 * u(v(c1) - 0.9) + 4 * u(v(c2) - 0.9) + 8 * u(v(c3) - 0.9) - 8))
+ * (1 - 0.0008 * (u(v(f0) - 0.9) + 2 * u(v(f1) - 0.9) + 4 * u(v(f2) - 0.9) + 8 * u(v(f3) - 0.9)
+ + 16 * u(v(f4) - 0.9) + 32 * u(v(f5) - 0.9) + 64 * u(v(f6) - 0.9) - 64)))
adco control dosc standin_dco
aosc [dosc] [osc] standin_dac
rvring vring vdd 1k
rvbp vbp vss 1meg
.model standin_dco d_osc cntl_array=[0 2] freq_array=[0 2e9] duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12
.ends larvet_ring

* divides by 16 whatever n holds, and runs from the start
.subckt larvet_div vdd vss clk n0 n1 n2 n3 n4 rst div
ain [clk] [dclk] standin_adc
acount dclk ddiv standin_fdiv
aout [ddiv] [div] standin_dac
cn n0 vss 1f
crst rst vss 1f
.model standin_fdiv d_fdiv div_factor=16 high_cycles=8 i_count=0 rise_delay=1e-12 fall_delay=1e-12
.ends larvet_div

* the code comes from standin_tdc inside the controller's d_cosim
.subckt larvet_tdc vdd vss start stop q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
cstart start vss 4f
cstop stop vss 4f
rq0 q0 vss 1meg
rq1 q1 vss 1meg
rq2 q2 vss 1meg
rq3 q3 vss 1meg
rq4 q4 vss 1meg
rq5 q5 vss 1meg
rq6 q6 vss 1meg
rq7 q7 vss 1meg
rq8 q8 vss 1meg
rq9 q9 vss 1meg
rq10 q10 vss 1meg
rq11 q11 vss 1meg
rq12 q12 vss 1meg
rq13 q13 vss 1meg
rq14 q14 vss 1meg
rq15 q15 vss 1meg
.ends larvet_tdc

.model standin_adc adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1e-12 fall_delay=1e-12
.model standin_dac dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=40e-12 t_fall=40e-12
