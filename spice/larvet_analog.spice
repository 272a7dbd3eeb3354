* larvet analog top

.subckt larvet_analog vdd vss en ref trim0 trim1 hdr0 hdr1 hdr2 hdr3 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14
+ fb0 fb1 fb2 fb3 fu0 fu1 fu2 fu3 fu4 fu5 fu6
+ n0 n1 n2 n3 n4 div_rst clk_out div q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15

xbias vdd vss en vbp trim0 trim1 larvet_bias
xring vdd vss vbp hdr0 hdr1 hdr2 hdr3 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14
+ fb0 fb1 fb2 fb3 fu0 fu1 fu2 fu3 fu4 fu5 fu6 osc vring larvet_ring
xbuf vdd vss osc clk_out clk_fb larvet_outbuf
xdiv vdd vss clk_fb n0 n1 n2 n3 n4 div_rst div larvet_div
xtdc vdd vss div ref q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 larvet_tdc

* block-to-block wiring
cw_vbp vbp vss 3f
cw_osc osc vss 2f
cw_clk_fb clk_fb vss 3f
cw_div div vss 4f
cw_ref ref vss 4f

.ends larvet_analog
