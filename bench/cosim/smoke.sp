larvet_ctrl_warm in d_cosim, mode 8 restored, constant e = +3

.param vdd = 1.8

vhigh high 0 {vdd}
vlow low 0 0

* reference and divided clocks, 100 ps edges behind 300 ohm
vref ref_source 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
rref ref_source ref 300
cref ref 0 10f
vdiv div_source 0 pulse(0 {vdd} 6n 100p 100p 9.9n 20n)
rdiv div_source div 300
cdiv div 0 10f

* a falling edge first, because a reset held low from time zero never acts
vrst rst_source 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 30n 0 30.1n {vdd})
rrst rst_source rst 300
crst rst 0 10f

* tdc code 0000_0111_1111_1111 (11 ones)
vcode code_source 0 pwl(0 0 6n 0 6.1n {vdd})
rcode code_source code 300
ccode code 0 10f

.model to_digital adc_bridge in_low = 0.9 in_high = 0.9 rise_delay = 10p fall_delay = 10p
.model to_analog dac_bridge out_low = 0 out_high = {vdd} out_undef = 0.9 input_load = 1f t_rise = 100p t_fall = 100p
.model controller d_cosim simulation = "ivlng" sim_args = ["build/rtl/larvet_ctrl_warm.vvp"] delay = 100p

abridge_in [ref rst div code low] [d_ref d_rst d_div d_one d_0] to_digital

* inputs in port order, the code msb first
actrl [d_ref d_rst
+      d_0 d_0 d_0 d_0 d_0 d_one d_one d_one d_one d_one d_one d_one
+      d_one d_one d_one d_one
+      d_div]
+     [d_bias_en d_trim1 d_trim0 d_hdr3 d_hdr2 d_hdr1 d_hdr0 d_c14 d_c13 d_c12 d_c11 d_c10 d_c9 d_c8 d_c7
+      d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_fb3 d_fb2 d_fb1 d_fb0
+      d_fu6 d_fu5 d_fu4 d_fu3 d_fu2 d_fu1 d_fu0 d_ndiv4 d_ndiv3 d_ndiv2 d_ndiv1 d_ndiv0 d_div_rst d_locked d_lock_lost d_lock_fail]
+     controller

abridge_out [d_bias_en d_trim1 d_trim0 d_hdr3 d_hdr2 d_hdr1 d_hdr0 d_c14 d_c13 d_c12 d_c11 d_c10 d_c9 d_c8 d_c7
+            d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_fb3 d_fb2 d_fb1 d_fb0
+            d_fu6 d_fu5 d_fu4 d_fu3 d_fu2 d_fu1 d_fu0 d_ndiv4 d_ndiv3 d_ndiv2 d_ndiv1 d_ndiv0 d_div_rst d_locked d_lock_lost d_lock_fail]
+           [bias_en trim1 trim0 hdr3 hdr2 hdr1 hdr0 c14 c13 c12 c11 c10 c9 c8 c7
+            c6 c5 c4 c3 c2 c1 c0 fb3 fb2 fb1 fb0
+            fu6 fu5 fu4 fu3 fu2 fu1 fu0 ndiv4 ndiv3 ndiv2 ndiv1 ndiv0 div_rst locked lock_lost lock_fail] to_analog

* each bridge output sees a gate-sized load
.subckt load_pin node
cpin node 0 2f
.ends
xl_bias_en bias_en load_pin
xl_trim1 trim1 load_pin
xl_trim0 trim0 load_pin
xl_hdr3 hdr3 load_pin
xl_hdr2 hdr2 load_pin
xl_hdr1 hdr1 load_pin
xl_hdr0 hdr0 load_pin
xl_c14 c14 load_pin
xl_c13 c13 load_pin
xl_c12 c12 load_pin
xl_c11 c11 load_pin
xl_c10 c10 load_pin
xl_c9 c9 load_pin
xl_c8 c8 load_pin
xl_c7 c7 load_pin
xl_c6 c6 load_pin
xl_c5 c5 load_pin
xl_c4 c4 load_pin
xl_c3 c3 load_pin
xl_c2 c2 load_pin
xl_c1 c1 load_pin
xl_c0 c0 load_pin
xl_fb3 fb3 load_pin
xl_fb2 fb2 load_pin
xl_fb1 fb1 load_pin
xl_fb0 fb0 load_pin
xl_fu6 fu6 load_pin
xl_fu5 fu5 load_pin
xl_fu4 fu4 load_pin
xl_fu3 fu3 load_pin
xl_fu2 fu2 load_pin
xl_fu1 fu1 load_pin
xl_fu0 fu0 load_pin
xl_ndiv4 ndiv4 load_pin
xl_ndiv3 ndiv3 load_pin
xl_ndiv2 ndiv2 load_pin
xl_ndiv1 ndiv1 load_pin
xl_ndiv0 ndiv0 load_pin
xl_div_rst div_rst load_pin
xl_locked locked load_pin
xl_lock_lost lock_lost load_pin
xl_lock_fail lock_fail load_pin

.control
set noaskquit
tran 20p 2u
let fine_code = (16*(v(fu0) + v(fu1) + v(fu2) + v(fu3) + v(fu4) + v(fu5) + v(fu6)) + 8*v(fb3) + 4*v(fb2) + 2*v(fb1) + v(fb0)) / 1.8
let hdr_code = (8*v(hdr3) + 4*v(hdr2) + 2*v(hdr1) + v(hdr0)) / 1.8
let trim_code = (2*v(trim1) + v(trim0)) / 1.8
let c_lines = (v(c0) + v(c1) + v(c2) + v(c3) + v(c4) + v(c5) + v(c6) + v(c7) + v(c8) + v(c9) + v(c10) + v(c11) + v(c12) + v(c13) + v(c14)) / 1.8
let ndiv_code = (16*v(ndiv4) + 8*v(ndiv3) + 4*v(ndiv2) + 2*v(ndiv1) + v(ndiv0)) / 1.8
let released = v(div_rst) / 1.8
let lock_flag = v(locked) / 1.8
wrdata build/rtl/smoke.txt released fine_code hdr_code c_lines ndiv_code lock_flag trim_code
.endc
.end
