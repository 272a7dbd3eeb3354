larvet_ctrl in d_cosim, constant e = +3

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

vrst rst_source 0 pwl(0 0 30n 0 30.1n {vdd})
rrst rst_source rst 300
crst rst 0 10f
ven en_source 0 pwl(0 0 50n 0 50.1n {vdd})
ren en_source en 300
cen en 0 10f

* tdc code 0000_0111_1111_1111 (11 ones), taken 1 ns after the first ref edge
vcode code_source 0 pwl(0 0 6n 0 6.1n {vdd})
rcode code_source code 300
ccode code 0 10f

.model to_digital adc_bridge in_low = 0.9 in_high = 0.9 rise_delay = 10p fall_delay = 10p
.model to_analog dac_bridge out_low = 0 out_high = {vdd} out_undef = 0.9 input_load = 1f t_rise = 100p t_fall = 100p
.model controller d_cosim simulation = "ivlng" sim_args = ["build/rtl/larvet_ctrl.vvp"] delay = 100p

abridge_in [ref rst en div code high low] [d_ref d_rst d_en d_div d_one d_1 d_0] to_digital

* inputs in port order, each bus msb first
* presets hdr 6, c 12, fine 64, kp 338, ki 2048, ndiv 16
actrl [d_ref d_rst d_en
+      d_0 d_0 d_0 d_0 d_0 d_one d_one d_one d_one d_one d_one d_one d_one d_one d_one d_one
+      d_div
+      d_1 d_1 d_0
+      d_1 d_1 d_0 d_0
+      d_1 d_0 d_0 d_0 d_0 d_0 d_0
+      d_0 d_0 d_0 d_1 d_0 d_1 d_0 d_1 d_0 d_0 d_1 d_0
+      d_1 d_0 d_0 d_0 d_0 d_0 d_0 d_0 d_0 d_0 d_0 d_0
+      d_1 d_0 d_0 d_0 d_0]
+     [d_bias_en d_hdr2 d_hdr1 d_hdr0 d_c3 d_c2 d_c1 d_c0
+      d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0
+      d_ndiv4 d_ndiv3 d_ndiv2 d_ndiv1 d_ndiv0 d_div_rst d_locked d_lock_lost d_lock_fail]
+     controller

abridge_out [d_bias_en d_hdr2 d_hdr1 d_hdr0 d_c3 d_c2 d_c1 d_c0
+            d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0
+            d_ndiv4 d_ndiv3 d_ndiv2 d_ndiv1 d_ndiv0 d_div_rst d_locked d_lock_lost d_lock_fail]
+           [bias_en hdr2 hdr1 hdr0 c3 c2 c1 c0 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+            ndiv4 ndiv3 ndiv2 ndiv1 ndiv0 div_rst locked lock_lost lock_fail] to_analog

* each bridge output sees a gate-sized load
.subckt load_pin node
cpin node 0 2f
.ends
xl1 bias_en load_pin
xl2 hdr2 load_pin
xl3 hdr1 load_pin
xl4 hdr0 load_pin
xl5 c3 load_pin
xl6 c2 load_pin
xl7 c1 load_pin
xl8 c0 load_pin
xl9 fine6 load_pin
xl10 fine5 load_pin
xl11 fine4 load_pin
xl12 fine3 load_pin
xl13 fine2 load_pin
xl14 fine1 load_pin
xl15 fine0 load_pin
xl16 ndiv4 load_pin
xl17 ndiv3 load_pin
xl18 ndiv2 load_pin
xl19 ndiv1 load_pin
xl20 ndiv0 load_pin
xl21 div_rst load_pin
xl22 locked load_pin
xl23 lock_lost load_pin
xl24 lock_fail load_pin

.control
set noaskquit
tran 20p 2u
let fine_code = (64*v(fine6) + 32*v(fine5) + 16*v(fine4) + 8*v(fine3) + 4*v(fine2) + 2*v(fine1) + v(fine0)) / 1.8
let hdr_code = (4*v(hdr2) + 2*v(hdr1) + v(hdr0)) / 1.8
let c_code = (8*v(c3) + 4*v(c2) + 2*v(c1) + v(c0)) / 1.8
let ndiv_code = (16*v(ndiv4) + 8*v(ndiv3) + 4*v(ndiv2) + 2*v(ndiv1) + v(ndiv0)) / 1.8
meas tran div_release when v(div_rst) = 0.9 fall = 1
meas tran hdr_out find hdr_code at = 1u
meas tran c_out find c_code at = 1u
meas tran ndiv_out find ndiv_code at = 1u
meas tran fine_held find fine_code at = 400n
meas tran fine_first find fine_code at = 500n
meas tran fine_1us find fine_code at = 1u
meas tran fine_2us find fine_code at = 1.99u
meas tran locked_2us find v(locked) at = 1.99u
.endc
.end
