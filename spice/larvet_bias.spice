* larvet bias

.subckt larvet_bias vdd vss en vbp trim0 trim1

* enable
xmei enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static
xmep enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* beta multiplier
* the resistor is a series blend of metal 1 (+3180 ppm/c) and local interconnect (+600 ppm/c), about
* +1600 ppm/c in all, so the current rises only about 20% from -40 to 125 c. a flatter current would
* leave the ring's process spread in full: ff at -40 c would then run its lowest band near 600 mhz
xmn1 na1 n1 vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 ; five times the first bias's area and current, long for matching
xmc1 n1 vcn na1 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 ; cascode, so the pair's drains no longer follow vdd
xmn2 na2 n1 ns vss sky130_fd_pr__nfet_01v8 w=160 l=2 nf=32 ad=23.2 as=24.65 pd=169.3 ps=179.9 ; four times mn1
xmc2 p1 vcn na2 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 ; same as mc1
rbm ns nr sky130_fd_pr__res_generic_m1 w=0.3 l=648 ; 306 ohm at tt and 25 c, a meander; wider than minimum so the edge bias matters little
rbl nr nt2 sky130_fd_pr__res_generic_l1 w=0.34 l=12.3 ; 423 ohm at tt and 25 c

* trim
* three sections of the same blend below the resistor, each shorted by switches, so the resistance keeps its
* temperature coefficient at every code. code 2*trim1 + trim0 leaves about 230, 60, 30 or 0 ohm in series.
* section 2 is shorted at every code but 0. it takes about a quarter of the current at ff, so the top header
* keeps 0.5 v at -40 c and 1.71 v. every switch's source lies within 20 mv of ground, so the whole supply drives its gate
rtm2 nt2 nu2 sky130_fd_pr__res_generic_m1 w=0.3 l=124 ; section 2, 140 ohm with rtl2 at tt and 25 c
rtl2 nu2 nt1 sky130_fd_pr__res_generic_l1 w=0.34 l=2.37
xmt2a nt2 trim0 nt1 vss sky130_fd_pr__nfet_01v8 w=600 l=0.15 nf=120 ad=87 as=88.45 pd=634.8 ps=645.38 ; one on each trim bit, so only code 0 opens the section. about 1 ohm on, three times the width of the other switches, so codes 1 to 3 keep their current within 0.5 %
xmt2b nt2 trim1 nt1 vss sky130_fd_pr__nfet_01v8 w=600 l=0.15 nf=120 ad=87 as=88.45 pd=634.8 ps=645.38
rtm1 nt1 nu1 sky130_fd_pr__res_generic_m1 w=0.3 l=54 ; section 1, 61 ohm with rtl1 at tt and 25 c
rtl1 nu1 nt0 sky130_fd_pr__res_generic_l1 w=0.34 l=1.03
rtm0 nt0 nu0 sky130_fd_pr__res_generic_m1 w=0.3 l=27 ; section 0, 30 ohm with rtl0 at tt and 25 c
rtl0 nu0 vss sky130_fd_pr__res_generic_l1 w=0.34 l=0.51
xmt1 nt1 trim1 nt0 vss sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40 ad=29 as=30.45 pd=211.6 ps=222.18 ; a few ohm on, under 1 % of the resistor
xmt0 nt0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40 ad=29 as=30.45 pd=211.6 ps=222.18
xmp1 p1 p1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=72 l=2 nf=8 ad=10.44 as=13.05 pd=74.32 ps=92.9 ; long against the supply: mp2's drain does not follow vdd as mp1's does. low-vt for headroom at ss and -40 c
xmp2 n1 p1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=72 l=2 nf=8 ad=10.44 as=13.05 pd=74.32 ps=92.9

* cascode bias
* a quarter of the current into an eighth of mn1's width puts vcn near vth plus 1.4 times mn1's overdrive
xmp3 vcn p1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=18 l=2 nf=2 ad=2.61 as=5.22 pd=18.58 ps=37.16
xmb vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmcv vss vcn vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 ; about 0.8 pf, so a step on the ring's supply or a cascode's drain cannot kick vcn

* start-up
xmsu st enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak pull-up, about 1 ua
xmss st n1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; low-vt, so n1 near 0.8 v at ss and -40 c still overrides msu
xmso st enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmst p1 st vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; pulls p1 down, so the mirror feeds mn1 and the cascode bias at once; a kick into n1 alone leaves vcn at zero at ss and -40 c

* disable
xmdp p1 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdf vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; pulls the filtered gate line up fast
xmdn n1 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* header gate filter
* a corner of 32 khz at tt and 25 c, and 26 to 38 khz at ss from -40 to 125 c (header 9), cuts the bias
* devices' flicker before the loop's band, and the 20 pf holds vbp against the charge of a header change.
* the bias wait after en is 50 us, about 8 time constants at ss and -40 c
* ngspice builds the xhigh_po body as a b-source and drops the model's tc1 and tc2, so the length carries
* them instead, at the deck's temperature given as larvet_celsius. l is 30 um at 25 c
.param xhigh_drift = {1 + (-1.47e-3 - 5e-7*sw_sky130_fd_pr__res_xhigh_po_rs)*(larvet_celsius - 25) + 2.7e-6*(larvet_celsius - 25)**2}
xrf p1 vbp vss sky130_fd_pr__res_xhigh_po_0p35 l={0.0592 + 29.9408*xhigh_drift} ; 221 kohm at tt and 25 c, 254 at ss, 188 at ff, falling 33 % from -40 to 125 c
xmcf vdd vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=400 l=8 nf=40 ad=58 as=60.9 pd=411.6 ps=432.2 ; about 20 pf; low-vt, because a standard-vt gate is barely inverted at ss and -40 c

* estimated wire
cw_enb enb vss 1f
cw_n1 n1 vss 5f
cw_p1 p1 vss 5f
cw_na1 na1 vss 3f
cw_na2 na2 vss 3f
cw_vcn vcn vss 3f
cw_ns ns vss 5f
cw_nr nr vss 20f ; the meander's own capacitance to substrate, lumped
cw_nt2 nt2 vss 5f
cw_nu2 nu2 vss 5f
cw_nt1 nt1 vss 8f ; with section 2's switch sources
cw_nu1 nu1 vss 3f
cw_nt0 nt0 vss 5f
cw_nu0 nu0 vss 2f
cw_st st vss 1f
cw_vbp vbp vss 10f

.ends larvet_bias
