* larvet output buffer

.subckt larvet_outbuf vdd vss osc clk_out clk_fb

* ac-coupled restorer
* rf carries no dc current, so the mean of y equals the mean of x, and the duty cycle at y follows the
* restorer's own trip point rather than the ring's swing or mean; the trip point of low-vt devices
* drifts about half as far over the corners as that of standard-vt ones
xcc x osc sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; about 200 fF, some eight times the restorer input, so x keeps most of the swing
xrf y x vss sky130_fd_pr__res_xhigh_po_0p35 l=18 ; about 100 kohm, settles the bias in about 20 ns with xcc
xmn1 y x vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; eight times the first cut's area, for matching
xmp1 y x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.9 l=0.5 nf=2 ad=0.5655 as=1.131 pd=4.48 ps=8.96 ; centres clk_out near 50% at tt, ss and ff

* divider branch
xmnf clk_fb y vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; drives a few fF of tspc clock input
xmpf clk_fb y vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78 ; balanced edges

* taper into 200 fF
xmn2 n2 y vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 ; twice the minimum that the edges need, for matching
xmp2 n2 y vdd vdd sky130_fd_pr__pfet_01v8 w=4.4 l=0.15 nf=2 ad=0.638 as=1.276 pd=4.98 ps=9.96 ; balanced edges
xmn3 n3 n2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 ; a third of the last stage
xmp3 n3 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=6.6 l=0.15 nf=2 ad=0.957 as=1.914 pd=7.18 ps=14.36 ; balanced edges
xmn4 clk_out n3 vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 nf=4 ad=1.305 as=1.958 pd=10.16 ps=15.24 ; edges near 100 ps into 200 fF
xmp4 clk_out n3 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 ; balanced edges

cw_x x vss 2f ; estimated wire
cw_y y vss 3f ; estimated wire
cw_n2 n2 vss 2f ; estimated wire
cw_n3 n3 vss 3f ; estimated wire
cw_clk_out clk_out vss 5f ; estimated wire
cw_clk_fb clk_fb vss 2f ; estimated wire

.ends larvet_outbuf
