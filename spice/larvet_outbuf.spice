* larvet output buffer

.subckt larvet_outbuf vdd vss osc clk_out clk_fb

* ac-coupled restorer
* rf carries no dc current, so the mean of y equals the mean of x, which settles at the inverter's
* own trip point; the duty cycle at y follows that trip point rather than the ring's swing
xcc x osc sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 ; about 40 fF, ten times the restorer input, so x keeps most of the swing
xrf y x vss sky130_fd_pr__res_xhigh_po_0p35 l=75 ; about 500 kohm, sag under 0.1 V over a half period at 300 MHz
xmn1 y x vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 ; with xmp1, trip near mid-supply at tt and a few fF on the ring
xmp1 y x vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 ; sets the trip point with xmn1

* divider branch
xmnf clk_fb y vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; drives a few fF of tspc clock input
xmpf clk_fb y vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78 ; balanced edges

* taper, about three per stage into 200 fF
xmn2 n2 y vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; first taper stage
xmp2 n2 y vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 ; balanced edges
xmn3 n3 n2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 ; three times the first stage
xmp3 n3 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=6.6 l=0.15 nf=2 ad=0.957 as=1.914 pd=7.18 ps=14.36 ; balanced edges
xmn4 clk_out n3 vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 nf=4 ad=1.305 as=1.957 pd=10.16 ps=15.24 ; edges near 100 ps into 200 fF
xmp4 clk_out n3 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 ; balanced edges

cw_x x vss 1f ; estimated wire
cw_y y vss 2f ; estimated wire
cw_n2 n2 vss 2f ; estimated wire
cw_n3 n3 vss 3f ; estimated wire
cw_clk_out clk_out vss 5f ; estimated wire
cw_clk_fb clk_fb vss 2f ; estimated wire

.ends larvet_outbuf
