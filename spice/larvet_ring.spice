* larvet ring oscillator

* bank unit cell
* a three-transistor xor of ring node x and its line. a high line turns mpass on and hangs s on x, the
* switched load. a low line leaves mpass off and s pulled up by mhold. neither state has a dc path from
* x or vring: the one static current, mhold against mxor while x is high and the line low, runs from
* vdd into the line driver, and it is set per unit.
* a group of k units is drawn as k unit cells with their s nodes strapped. that is the same circuit as
* one cell with every device k times as wide, with k times the fingers and junctions, so the netlist
* carries one instance a group
.subckt larvet_xor_unit x line vdd vss units=1
xmpass x line s vss sky130_fd_pr__nfet_01v8_lvt w={0.42*units} l=0.22 nf={units} ad={0.1218*units} as={0.1218*units} pd={1.42*units} ps={1.42*units} ; low-vt and a little long: the channel is the switched load, and s follows x up to about 1.2 v
xmxor s x line vss sky130_fd_pr__nfet_01v8 w={0.42*units} l=0.15 nf={units} ad={0.1218*units} as={0.1218*units} pd={1.42*units} ps={1.42*units} ; minimum, its gate is idle load on x
xmhold s line vdd vdd sky130_fd_pr__pfet_01v8 w={0.42*units} l=8 nf={units} ad={0.1218*units} as={0.1218*units} pd={1.42*units} ps={1.42*units} ; minimum and long, holds the fight with mxor near 1.4 ua a unit at tt
cw_s s vss {0.34e-15*units} ; strap of 3.4 um a unit
.ends larvet_xor_unit

.subckt larvet_ring vdd vss vbp hdr0 hdr1 hdr2 hdr3 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 fb0 fb1 fb2 fb3 fu0 fu1 fu2 fu3 fu4 fu5 fu6 osc vring

* header
* low-vt sources of 40, 56, 96 and 192 um in 4 um fingers, each with switches to vring and to the dump
* node of one and a half times its width. the third and fourth segments are the least that keeps the codes
* in order, so headers 4, 8 and 12 carry the current of 3, 7 and 11. a deselected segment's current is
* steered to the dump node, so the source stays on and its gate charge on vbp hardly moves
xmph0 hd0 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48 ; sets header 1 alone, sized for the lowest band at ff and 125 c
xmps0 vring hg0 hd0 vdd sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=15 ad=9.28 as=9.28 pd=68.64 ps=68.64 ; under 50 mv drop
xmpd0 dump hq0 hd0 vdd sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=15 ad=9.28 as=9.28 pd=68.64 ps=68.64 ; same as the vring switch, so hd0 sits alike on either side
xmph1 hd1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=56 l=0.5 nf=14 ad=8.12 as=9.28 pd=60.06 ps=68.64 ; 1.4 times the first, so headers 1 to 3 step by 1.4 and 1.7 in current
xmps1 vring hg1 hd1 vdd sky130_fd_pr__pfet_01v8 w=84 l=0.15 nf=21 ad=12.76 as=12.76 pd=94.38 ps=94.38
xmpd1 dump hq1 hd1 vdd sky130_fd_pr__pfet_01v8 w=84 l=0.15 nf=21 ad=12.76 as=12.76 pd=94.38 ps=94.38
xmph2 hd2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=0.5 nf=24 ad=13.92 as=15.08 pd=102.96 ps=111.54 ; the first two together, the least that keeps the codes in order
xmps2 vring hg2 hd2 vdd sky130_fd_pr__pfet_01v8 w=144 l=0.15 nf=36 ad=20.88 as=22.04 pd=154.44 ps=163.02
xmpd2 dump hq2 hd2 vdd sky130_fd_pr__pfet_01v8 w=144 l=0.15 nf=36 ad=20.88 as=22.04 pd=154.44 ps=163.02
xmph3 hd3 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=192 l=0.5 nf=48 ad=27.84 as=29 pd=205.92 ps=214.5 ; the first three together, 384 um at header 15
xmps3 vring hg3 hd3 vdd sky130_fd_pr__pfet_01v8 w=288 l=0.15 nf=72 ad=41.76 as=42.92 pd=308.88 ps=317.46
xmpd3 dump hq3 hd3 vdd sky130_fd_pr__pfet_01v8 w=288 l=0.15 nf=72 ad=41.76 as=42.92 pd=308.88 ps=317.46

* dump node
* mrl copies vring down by one pmos gate-source voltage and mrf copies it back up. mrf runs at
* several times mrl's current density when most segments are dumped, so the dump node sits above
* vring by about the fall of vring from the top header, and a steered segment's drain stays near
* where it was at the top header. both are low-vt because a standard-vt shift leaves gl near vss at ss
* and -40 c
xmrl gl gl vring vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; about 10 ua from vring, well under 1 % of the ring's
* xrl's length carries the xhigh_po body's temperature coefficient, which ngspice drops, as xrf's in the bias
.param xhigh_drift = {1 + (-1.47e-3 - 5e-7*sw_sky130_fd_pr__res_xhigh_po_rs)*(larvet_celsius - 25) + 2.7e-6*(larvet_celsius - 25)**2}
xrl gl vss vss sky130_fd_pr__res_xhigh_po_0p35 l={0.0592 + 7.9408*xhigh_drift} ; 59 kohm at tt and 25 c, sets mrl's current
xmrf dump gl vss vdd sky130_fd_pr__pfet_01v8_lvt w=56 l=0.35 nf=14 ad=8.12 as=9.28 pd=60.06 ps=68.64 ; width set from the charge that a step from the top header to header 1 moved at ss on the three-segment header
cw_dump dump vss 20f ; estimated wire, a spine along the four segments
cw_gl gl vss 2f ; estimated wire

* header switch drivers
* each switch gate falls fast and rises slowly, and the dump gate is driven from hdr apart from the
* vring gate, so a segment's new path turns on within a few ns while its old one takes tens of ns
* to open. its source is never left without a drain, which would throw charge onto vbp
xmhn0 hg0 hdr0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmhp0 hg0 hdr0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; slow rise
xmbn0 hb0 hdr0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmbp0 hb0 hdr0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmqn0 hq0 hb0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; fast fall
xmqp0 hq0 hb0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; slow rise
xmhn1 hg1 hdr1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmhp1 hg1 hdr1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmbn1 hb1 hdr1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmbp1 hb1 hdr1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmqn1 hq1 hb1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmqp1 hq1 hb1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmhn2 hg2 hdr2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmhp2 hg2 hdr2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmbn2 hb2 hdr2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmbp2 hb2 hdr2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmqn2 hq2 hb2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmqp2 hq2 hb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmhn3 hg3 hdr3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmhp3 hg3 hdr3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmbn3 hb3 hdr3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmbp3 hb3 hdr3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmqn3 hq3 hb3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmqp3 hq3 hb3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_hb0 hb0 vss 1f ; estimated wire
cw_hb1 hb1 vss 1f ; estimated wire
cw_hb2 hb2 vss 1f ; estimated wire
cw_hb3 hb3 vss 1f ; estimated wire
cw_hq0 hq0 vss 1f ; estimated wire
cw_hq1 hq1 vss 1f ; estimated wire
cw_hq2 hq2 vss 2f ; estimated wire
cw_hq3 hq3 vss 2f ; estimated wire

* ring
* each stage pulls up through a standard-vt and a low-vt pmos side by side, both from vring
xmrp0 r1 osc vring vring sky130_fd_pr__pfet_01v8 w=56 l=0.15 nf=14 ad=8.12 as=9.28 pd=60.06 ps=68.64 ; standard-vt, keeps the top band at 125 c, where a low-vt pair alone slows
xmrv0 r1 osc vring vring sky130_fd_pr__pfet_01v8_lvt w=52 l=0.35 nf=13 ad=8.12 as=8.12 pd=60.06 ps=60.06 ; low-vt, so the top band at ss and -40 c leaves 0.5 v across the header
xmrn0 r1 osc vss vss sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 nf=9 ad=5.8 as=5.8 pd=42.9 ps=42.9 ; low-vt for the same headroom
xmrp1 r2 r1 vring vring sky130_fd_pr__pfet_01v8 w=56 l=0.15 nf=14 ad=8.12 as=9.28 pd=60.06 ps=68.64 ; standard-vt, keeps the top band at 125 c, where a low-vt pair alone slows
xmrv1 r2 r1 vring vring sky130_fd_pr__pfet_01v8_lvt w=52 l=0.35 nf=13 ad=8.12 as=8.12 pd=60.06 ps=60.06 ; low-vt, so the top band at ss and -40 c leaves 0.5 v across the header
xmrn1 r2 r1 vss vss sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 nf=9 ad=5.8 as=5.8 pd=42.9 ps=42.9 ; low-vt for the same headroom
xmrp2 osc r2 vring vring sky130_fd_pr__pfet_01v8 w=56 l=0.15 nf=14 ad=8.12 as=9.28 pd=60.06 ps=68.64 ; standard-vt, keeps the top band at 125 c, where a low-vt pair alone slows
xmrv2 osc r2 vring vring sky130_fd_pr__pfet_01v8_lvt w=52 l=0.35 nf=13 ad=8.12 as=8.12 pd=60.06 ps=60.06 ; low-vt, so the top band at ss and -40 c leaves 0.5 v across the header
xmrn2 osc r2 vss vss sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 nf=9 ad=5.8 as=5.8 pd=42.9 ps=42.9 ; low-vt for the same headroom

* vring decoupling
xmdec vss vring vss vss sky130_fd_pr__nfet_01v8 w=40 l=8 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 ; about 2.7 pf of gate oxide

* bank line drivers
* two inverters on vdd, so a bit of 1 drives its line high and loads the ring, and no line draws on vring.
* a line's load is mostly the units' mhold gates
xmdnic0 dbc0 c0 vss vss sky130_fd_pr__nfet_01v8 w=2.27 l=0.15 nf=1 ad=0.6583 as=0.6583 pd=5.12 ps=5.12 ; a quarter of the output stage
xmdpic0 dbc0 c0 vdd vdd sky130_fd_pr__pfet_01v8 w=4.54 l=0.15 nf=1 ad=1.317 as=1.317 pd=9.66 ps=9.66 ; a quarter of the output stage
xmdnoc0 dc0 dbc0 vss vss sky130_fd_pr__nfet_01v8 w=9.08 l=0.15 nf=2 ad=1.317 as=2.633 pd=9.66 ps=19.32 ; 1 um a 100 ff of line, 908 ff here
xmdpoc0 dc0 dbc0 vdd vdd sky130_fd_pr__pfet_01v8 w=18.16 l=0.15 nf=4 ad=2.633 as=3.95 pd=19.32 ps=28.98 ; twice the nmos
xmdnic1 dbc1 c1 vss vss sky130_fd_pr__nfet_01v8 w=2.27 l=0.15 nf=1 ad=0.6583 as=0.6583 pd=5.12 ps=5.12 ; a quarter of the output stage
xmdpic1 dbc1 c1 vdd vdd sky130_fd_pr__pfet_01v8 w=4.54 l=0.15 nf=1 ad=1.317 as=1.317 pd=9.66 ps=9.66 ; a quarter of the output stage
xmdnoc1 dc1 dbc1 vss vss sky130_fd_pr__nfet_01v8 w=9.08 l=0.15 nf=2 ad=1.317 as=2.633 pd=9.66 ps=19.32 ; 1 um a 100 ff of line, 908 ff here
xmdpoc1 dc1 dbc1 vdd vdd sky130_fd_pr__pfet_01v8 w=18.16 l=0.15 nf=4 ad=2.633 as=3.95 pd=19.32 ps=28.98 ; twice the nmos
xmdnic2 dbc2 c2 vss vss sky130_fd_pr__nfet_01v8 w=2.27 l=0.15 nf=1 ad=0.6583 as=0.6583 pd=5.12 ps=5.12 ; a quarter of the output stage
xmdpic2 dbc2 c2 vdd vdd sky130_fd_pr__pfet_01v8 w=4.54 l=0.15 nf=1 ad=1.317 as=1.317 pd=9.66 ps=9.66 ; a quarter of the output stage
xmdnoc2 dc2 dbc2 vss vss sky130_fd_pr__nfet_01v8 w=9.08 l=0.15 nf=2 ad=1.317 as=2.633 pd=9.66 ps=19.32 ; 1 um a 100 ff of line, 908 ff here
xmdpoc2 dc2 dbc2 vdd vdd sky130_fd_pr__pfet_01v8 w=18.16 l=0.15 nf=4 ad=2.633 as=3.95 pd=19.32 ps=28.98 ; twice the nmos
xmdnic3 dbc3 c3 vss vss sky130_fd_pr__nfet_01v8 w=2.27 l=0.15 nf=1 ad=0.6583 as=0.6583 pd=5.12 ps=5.12 ; a quarter of the output stage
xmdpic3 dbc3 c3 vdd vdd sky130_fd_pr__pfet_01v8 w=4.54 l=0.15 nf=1 ad=1.317 as=1.317 pd=9.66 ps=9.66 ; a quarter of the output stage
xmdnoc3 dc3 dbc3 vss vss sky130_fd_pr__nfet_01v8 w=9.08 l=0.15 nf=2 ad=1.317 as=2.633 pd=9.66 ps=19.32 ; 1 um a 100 ff of line, 908 ff here
xmdpoc3 dc3 dbc3 vdd vdd sky130_fd_pr__pfet_01v8 w=18.16 l=0.15 nf=4 ad=2.633 as=3.95 pd=19.32 ps=28.98 ; twice the nmos
xmdnic4 dbc4 c4 vss vss sky130_fd_pr__nfet_01v8 w=2.27 l=0.15 nf=1 ad=0.6583 as=0.6583 pd=5.12 ps=5.12 ; a quarter of the output stage
xmdpic4 dbc4 c4 vdd vdd sky130_fd_pr__pfet_01v8 w=4.54 l=0.15 nf=1 ad=1.317 as=1.317 pd=9.66 ps=9.66 ; a quarter of the output stage
xmdnoc4 dc4 dbc4 vss vss sky130_fd_pr__nfet_01v8 w=9.08 l=0.15 nf=2 ad=1.317 as=2.633 pd=9.66 ps=19.32 ; 1 um a 100 ff of line, 908 ff here
xmdpoc4 dc4 dbc4 vdd vdd sky130_fd_pr__pfet_01v8 w=18.16 l=0.15 nf=4 ad=2.633 as=3.95 pd=19.32 ps=28.98 ; twice the nmos
xmdnic5 dbc5 c5 vss vss sky130_fd_pr__nfet_01v8 w=2.27 l=0.15 nf=1 ad=0.6583 as=0.6583 pd=5.12 ps=5.12 ; a quarter of the output stage
xmdpic5 dbc5 c5 vdd vdd sky130_fd_pr__pfet_01v8 w=4.54 l=0.15 nf=1 ad=1.317 as=1.317 pd=9.66 ps=9.66 ; a quarter of the output stage
xmdnoc5 dc5 dbc5 vss vss sky130_fd_pr__nfet_01v8 w=9.08 l=0.15 nf=2 ad=1.317 as=2.633 pd=9.66 ps=19.32 ; 1 um a 100 ff of line, 908 ff here
xmdpoc5 dc5 dbc5 vdd vdd sky130_fd_pr__pfet_01v8 w=18.16 l=0.15 nf=4 ad=2.633 as=3.95 pd=19.32 ps=28.98 ; twice the nmos
xmdnic6 dbc6 c6 vss vss sky130_fd_pr__nfet_01v8 w=2.27 l=0.15 nf=1 ad=0.6583 as=0.6583 pd=5.12 ps=5.12 ; a quarter of the output stage
xmdpic6 dbc6 c6 vdd vdd sky130_fd_pr__pfet_01v8 w=4.54 l=0.15 nf=1 ad=1.317 as=1.317 pd=9.66 ps=9.66 ; a quarter of the output stage
xmdnoc6 dc6 dbc6 vss vss sky130_fd_pr__nfet_01v8 w=9.08 l=0.15 nf=2 ad=1.317 as=2.633 pd=9.66 ps=19.32 ; 1 um a 100 ff of line, 908 ff here
xmdpoc6 dc6 dbc6 vdd vdd sky130_fd_pr__pfet_01v8 w=18.16 l=0.15 nf=4 ad=2.633 as=3.95 pd=19.32 ps=28.98 ; twice the nmos
xmdnic7 dbc7 c7 vss vss sky130_fd_pr__nfet_01v8 w=2.27 l=0.15 nf=1 ad=0.6583 as=0.6583 pd=5.12 ps=5.12 ; a quarter of the output stage
xmdpic7 dbc7 c7 vdd vdd sky130_fd_pr__pfet_01v8 w=4.54 l=0.15 nf=1 ad=1.317 as=1.317 pd=9.66 ps=9.66 ; a quarter of the output stage
xmdnoc7 dc7 dbc7 vss vss sky130_fd_pr__nfet_01v8 w=9.08 l=0.15 nf=2 ad=1.317 as=2.633 pd=9.66 ps=19.32 ; 1 um a 100 ff of line, 908 ff here
xmdpoc7 dc7 dbc7 vdd vdd sky130_fd_pr__pfet_01v8 w=18.16 l=0.15 nf=4 ad=2.633 as=3.95 pd=19.32 ps=28.98 ; twice the nmos
xmdnic8 dbc8 c8 vss vss sky130_fd_pr__nfet_01v8 w=2.27 l=0.15 nf=1 ad=0.6583 as=0.6583 pd=5.12 ps=5.12 ; a quarter of the output stage
xmdpic8 dbc8 c8 vdd vdd sky130_fd_pr__pfet_01v8 w=4.54 l=0.15 nf=1 ad=1.317 as=1.317 pd=9.66 ps=9.66 ; a quarter of the output stage
xmdnoc8 dc8 dbc8 vss vss sky130_fd_pr__nfet_01v8 w=9.08 l=0.15 nf=2 ad=1.317 as=2.633 pd=9.66 ps=19.32 ; 1 um a 100 ff of line, 908 ff here
xmdpoc8 dc8 dbc8 vdd vdd sky130_fd_pr__pfet_01v8 w=18.16 l=0.15 nf=4 ad=2.633 as=3.95 pd=19.32 ps=28.98 ; twice the nmos
xmdnic9 dbc9 c9 vss vss sky130_fd_pr__nfet_01v8 w=2.27 l=0.15 nf=1 ad=0.6583 as=0.6583 pd=5.12 ps=5.12 ; a quarter of the output stage
xmdpic9 dbc9 c9 vdd vdd sky130_fd_pr__pfet_01v8 w=4.54 l=0.15 nf=1 ad=1.317 as=1.317 pd=9.66 ps=9.66 ; a quarter of the output stage
xmdnoc9 dc9 dbc9 vss vss sky130_fd_pr__nfet_01v8 w=9.08 l=0.15 nf=2 ad=1.317 as=2.633 pd=9.66 ps=19.32 ; 1 um a 100 ff of line, 908 ff here
xmdpoc9 dc9 dbc9 vdd vdd sky130_fd_pr__pfet_01v8 w=18.16 l=0.15 nf=4 ad=2.633 as=3.95 pd=19.32 ps=28.98 ; twice the nmos
xmdnic10 dbc10 c10 vss vss sky130_fd_pr__nfet_01v8 w=2.27 l=0.15 nf=1 ad=0.6583 as=0.6583 pd=5.12 ps=5.12 ; a quarter of the output stage
xmdpic10 dbc10 c10 vdd vdd sky130_fd_pr__pfet_01v8 w=4.54 l=0.15 nf=1 ad=1.317 as=1.317 pd=9.66 ps=9.66 ; a quarter of the output stage
xmdnoc10 dc10 dbc10 vss vss sky130_fd_pr__nfet_01v8 w=9.08 l=0.15 nf=2 ad=1.317 as=2.633 pd=9.66 ps=19.32 ; 1 um a 100 ff of line, 908 ff here
xmdpoc10 dc10 dbc10 vdd vdd sky130_fd_pr__pfet_01v8 w=18.16 l=0.15 nf=4 ad=2.633 as=3.95 pd=19.32 ps=28.98 ; twice the nmos
xmdnic11 dbc11 c11 vss vss sky130_fd_pr__nfet_01v8 w=2.27 l=0.15 nf=1 ad=0.6583 as=0.6583 pd=5.12 ps=5.12 ; a quarter of the output stage
xmdpic11 dbc11 c11 vdd vdd sky130_fd_pr__pfet_01v8 w=4.54 l=0.15 nf=1 ad=1.317 as=1.317 pd=9.66 ps=9.66 ; a quarter of the output stage
xmdnoc11 dc11 dbc11 vss vss sky130_fd_pr__nfet_01v8 w=9.08 l=0.15 nf=2 ad=1.317 as=2.633 pd=9.66 ps=19.32 ; 1 um a 100 ff of line, 908 ff here
xmdpoc11 dc11 dbc11 vdd vdd sky130_fd_pr__pfet_01v8 w=18.16 l=0.15 nf=4 ad=2.633 as=3.95 pd=19.32 ps=28.98 ; twice the nmos
xmdnic12 dbc12 c12 vss vss sky130_fd_pr__nfet_01v8 w=2.27 l=0.15 nf=1 ad=0.6583 as=0.6583 pd=5.12 ps=5.12 ; a quarter of the output stage
xmdpic12 dbc12 c12 vdd vdd sky130_fd_pr__pfet_01v8 w=4.54 l=0.15 nf=1 ad=1.317 as=1.317 pd=9.66 ps=9.66 ; a quarter of the output stage
xmdnoc12 dc12 dbc12 vss vss sky130_fd_pr__nfet_01v8 w=9.08 l=0.15 nf=2 ad=1.317 as=2.633 pd=9.66 ps=19.32 ; 1 um a 100 ff of line, 908 ff here
xmdpoc12 dc12 dbc12 vdd vdd sky130_fd_pr__pfet_01v8 w=18.16 l=0.15 nf=4 ad=2.633 as=3.95 pd=19.32 ps=28.98 ; twice the nmos
xmdnic13 dbc13 c13 vss vss sky130_fd_pr__nfet_01v8 w=2.27 l=0.15 nf=1 ad=0.6583 as=0.6583 pd=5.12 ps=5.12 ; a quarter of the output stage
xmdpic13 dbc13 c13 vdd vdd sky130_fd_pr__pfet_01v8 w=4.54 l=0.15 nf=1 ad=1.317 as=1.317 pd=9.66 ps=9.66 ; a quarter of the output stage
xmdnoc13 dc13 dbc13 vss vss sky130_fd_pr__nfet_01v8 w=9.08 l=0.15 nf=2 ad=1.317 as=2.633 pd=9.66 ps=19.32 ; 1 um a 100 ff of line, 908 ff here
xmdpoc13 dc13 dbc13 vdd vdd sky130_fd_pr__pfet_01v8 w=18.16 l=0.15 nf=4 ad=2.633 as=3.95 pd=19.32 ps=28.98 ; twice the nmos
xmdnic14 dbc14 c14 vss vss sky130_fd_pr__nfet_01v8 w=2.27 l=0.15 nf=1 ad=0.6583 as=0.6583 pd=5.12 ps=5.12 ; a quarter of the output stage
xmdpic14 dbc14 c14 vdd vdd sky130_fd_pr__pfet_01v8 w=4.54 l=0.15 nf=1 ad=1.317 as=1.317 pd=9.66 ps=9.66 ; a quarter of the output stage
xmdnoc14 dc14 dbc14 vss vss sky130_fd_pr__nfet_01v8 w=9.08 l=0.15 nf=2 ad=1.317 as=2.633 pd=9.66 ps=19.32 ; 1 um a 100 ff of line, 908 ff here
xmdpoc14 dc14 dbc14 vdd vdd sky130_fd_pr__pfet_01v8 w=18.16 l=0.15 nf=4 ad=2.633 as=3.95 pd=19.32 ps=28.98 ; twice the nmos
xmdnifb0 dbfb0 fb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; a quarter of the output stage
xmdpifb0 dbfb0 fb0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; a quarter of the output stage
xmdnofb0 dfb0 dbfb0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; 1 um a 100 ff of line, 50 ff here
xmdpofb0 dfb0 dbfb0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; twice the nmos
xmdnifb1 dbfb1 fb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; a quarter of the output stage
xmdpifb1 dbfb1 fb1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; a quarter of the output stage
xmdnofb1 dfb1 dbfb1 vss vss sky130_fd_pr__nfet_01v8 w=0.79 l=0.15 nf=1 ad=0.2291 as=0.2291 pd=2.16 ps=2.16 ; 1 um a 100 ff of line, 79 ff here
xmdpofb1 dfb1 dbfb1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.58 l=0.15 nf=1 ad=0.4582 as=0.4582 pd=3.74 ps=3.74 ; twice the nmos
xmdnifb2 dbfb2 fb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; a quarter of the output stage
xmdpifb2 dbfb2 fb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; a quarter of the output stage
xmdnofb2 dfb2 dbfb2 vss vss sky130_fd_pr__nfet_01v8 w=1.38 l=0.15 nf=1 ad=0.4002 as=0.4002 pd=3.34 ps=3.34 ; 1 um a 100 ff of line, 138 ff here
xmdpofb2 dfb2 dbfb2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.76 l=0.15 nf=1 ad=0.8004 as=0.8004 pd=6.1 ps=6.1 ; twice the nmos
xmdnifb3 dbfb3 fb3 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; a quarter of the output stage
xmdpifb3 dbfb3 fb3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 ; a quarter of the output stage
xmdnofb3 dfb3 dbfb3 vss vss sky130_fd_pr__nfet_01v8 w=2.57 l=0.15 nf=1 ad=0.7453 as=0.7453 pd=5.72 ps=5.72 ; 1 um a 100 ff of line, 257 ff here
xmdpofb3 dfb3 dbfb3 vdd vdd sky130_fd_pr__pfet_01v8 w=5.14 l=0.15 nf=1 ad=1.491 as=1.491 pd=10.86 ps=10.86 ; twice the nmos
xmdnifu0 dbfu0 fu0 vss vss sky130_fd_pr__nfet_01v8 w=1.24 l=0.15 nf=1 ad=0.3596 as=0.3596 pd=3.06 ps=3.06 ; a quarter of the output stage
xmdpifu0 dbfu0 fu0 vdd vdd sky130_fd_pr__pfet_01v8 w=2.48 l=0.15 nf=1 ad=0.7192 as=0.7192 pd=5.54 ps=5.54 ; a quarter of the output stage
xmdnofu0 dfu0 dbfu0 vss vss sky130_fd_pr__nfet_01v8 w=4.94 l=0.15 nf=1 ad=1.433 as=1.433 pd=10.46 ps=10.46 ; 1 um a 100 ff of line, 494 ff here
xmdpofu0 dfu0 dbfu0 vdd vdd sky130_fd_pr__pfet_01v8 w=9.88 l=0.15 nf=2 ad=1.433 as=2.865 pd=10.46 ps=20.92 ; twice the nmos
xmdnifu1 dbfu1 fu1 vss vss sky130_fd_pr__nfet_01v8 w=1.24 l=0.15 nf=1 ad=0.3596 as=0.3596 pd=3.06 ps=3.06 ; a quarter of the output stage
xmdpifu1 dbfu1 fu1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.48 l=0.15 nf=1 ad=0.7192 as=0.7192 pd=5.54 ps=5.54 ; a quarter of the output stage
xmdnofu1 dfu1 dbfu1 vss vss sky130_fd_pr__nfet_01v8 w=4.94 l=0.15 nf=1 ad=1.433 as=1.433 pd=10.46 ps=10.46 ; 1 um a 100 ff of line, 494 ff here
xmdpofu1 dfu1 dbfu1 vdd vdd sky130_fd_pr__pfet_01v8 w=9.88 l=0.15 nf=2 ad=1.433 as=2.865 pd=10.46 ps=20.92 ; twice the nmos
xmdnifu2 dbfu2 fu2 vss vss sky130_fd_pr__nfet_01v8 w=1.24 l=0.15 nf=1 ad=0.3596 as=0.3596 pd=3.06 ps=3.06 ; a quarter of the output stage
xmdpifu2 dbfu2 fu2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.48 l=0.15 nf=1 ad=0.7192 as=0.7192 pd=5.54 ps=5.54 ; a quarter of the output stage
xmdnofu2 dfu2 dbfu2 vss vss sky130_fd_pr__nfet_01v8 w=4.94 l=0.15 nf=1 ad=1.433 as=1.433 pd=10.46 ps=10.46 ; 1 um a 100 ff of line, 494 ff here
xmdpofu2 dfu2 dbfu2 vdd vdd sky130_fd_pr__pfet_01v8 w=9.88 l=0.15 nf=2 ad=1.433 as=2.865 pd=10.46 ps=20.92 ; twice the nmos
xmdnifu3 dbfu3 fu3 vss vss sky130_fd_pr__nfet_01v8 w=1.24 l=0.15 nf=1 ad=0.3596 as=0.3596 pd=3.06 ps=3.06 ; a quarter of the output stage
xmdpifu3 dbfu3 fu3 vdd vdd sky130_fd_pr__pfet_01v8 w=2.48 l=0.15 nf=1 ad=0.7192 as=0.7192 pd=5.54 ps=5.54 ; a quarter of the output stage
xmdnofu3 dfu3 dbfu3 vss vss sky130_fd_pr__nfet_01v8 w=4.94 l=0.15 nf=1 ad=1.433 as=1.433 pd=10.46 ps=10.46 ; 1 um a 100 ff of line, 494 ff here
xmdpofu3 dfu3 dbfu3 vdd vdd sky130_fd_pr__pfet_01v8 w=9.88 l=0.15 nf=2 ad=1.433 as=2.865 pd=10.46 ps=20.92 ; twice the nmos
xmdnifu4 dbfu4 fu4 vss vss sky130_fd_pr__nfet_01v8 w=1.24 l=0.15 nf=1 ad=0.3596 as=0.3596 pd=3.06 ps=3.06 ; a quarter of the output stage
xmdpifu4 dbfu4 fu4 vdd vdd sky130_fd_pr__pfet_01v8 w=2.48 l=0.15 nf=1 ad=0.7192 as=0.7192 pd=5.54 ps=5.54 ; a quarter of the output stage
xmdnofu4 dfu4 dbfu4 vss vss sky130_fd_pr__nfet_01v8 w=4.94 l=0.15 nf=1 ad=1.433 as=1.433 pd=10.46 ps=10.46 ; 1 um a 100 ff of line, 494 ff here
xmdpofu4 dfu4 dbfu4 vdd vdd sky130_fd_pr__pfet_01v8 w=9.88 l=0.15 nf=2 ad=1.433 as=2.865 pd=10.46 ps=20.92 ; twice the nmos
xmdnifu5 dbfu5 fu5 vss vss sky130_fd_pr__nfet_01v8 w=1.24 l=0.15 nf=1 ad=0.3596 as=0.3596 pd=3.06 ps=3.06 ; a quarter of the output stage
xmdpifu5 dbfu5 fu5 vdd vdd sky130_fd_pr__pfet_01v8 w=2.48 l=0.15 nf=1 ad=0.7192 as=0.7192 pd=5.54 ps=5.54 ; a quarter of the output stage
xmdnofu5 dfu5 dbfu5 vss vss sky130_fd_pr__nfet_01v8 w=4.94 l=0.15 nf=1 ad=1.433 as=1.433 pd=10.46 ps=10.46 ; 1 um a 100 ff of line, 494 ff here
xmdpofu5 dfu5 dbfu5 vdd vdd sky130_fd_pr__pfet_01v8 w=9.88 l=0.15 nf=2 ad=1.433 as=2.865 pd=10.46 ps=20.92 ; twice the nmos
xmdnifu6 dbfu6 fu6 vss vss sky130_fd_pr__nfet_01v8 w=1.24 l=0.15 nf=1 ad=0.3596 as=0.3596 pd=3.06 ps=3.06 ; a quarter of the output stage
xmdpifu6 dbfu6 fu6 vdd vdd sky130_fd_pr__pfet_01v8 w=2.48 l=0.15 nf=1 ad=0.7192 as=0.7192 pd=5.54 ps=5.54 ; a quarter of the output stage
xmdnofu6 dfu6 dbfu6 vss vss sky130_fd_pr__nfet_01v8 w=4.94 l=0.15 nf=1 ad=1.433 as=1.433 pd=10.46 ps=10.46 ; 1 um a 100 ff of line, 494 ff here
xmdpofu6 dfu6 dbfu6 vdd vdd sky130_fd_pr__pfet_01v8 w=9.88 l=0.15 nf=2 ad=1.433 as=2.865 pd=10.46 ps=20.92 ; twice the nmos

* coarse bank
* fifteen lines of 30 units, 10 on each stage, driven as a thermometer code
xc0_0 osc dc0 vdd vss larvet_xor_unit units=10
xc0_1 r1 dc0 vdd vss larvet_xor_unit units=10
xc0_2 r2 dc0 vdd vss larvet_xor_unit units=10
xc1_0 osc dc1 vdd vss larvet_xor_unit units=10
xc1_1 r1 dc1 vdd vss larvet_xor_unit units=10
xc1_2 r2 dc1 vdd vss larvet_xor_unit units=10
xc2_0 osc dc2 vdd vss larvet_xor_unit units=10
xc2_1 r1 dc2 vdd vss larvet_xor_unit units=10
xc2_2 r2 dc2 vdd vss larvet_xor_unit units=10
xc3_0 osc dc3 vdd vss larvet_xor_unit units=10
xc3_1 r1 dc3 vdd vss larvet_xor_unit units=10
xc3_2 r2 dc3 vdd vss larvet_xor_unit units=10
xc4_0 osc dc4 vdd vss larvet_xor_unit units=10
xc4_1 r1 dc4 vdd vss larvet_xor_unit units=10
xc4_2 r2 dc4 vdd vss larvet_xor_unit units=10
xc5_0 osc dc5 vdd vss larvet_xor_unit units=10
xc5_1 r1 dc5 vdd vss larvet_xor_unit units=10
xc5_2 r2 dc5 vdd vss larvet_xor_unit units=10
xc6_0 osc dc6 vdd vss larvet_xor_unit units=10
xc6_1 r1 dc6 vdd vss larvet_xor_unit units=10
xc6_2 r2 dc6 vdd vss larvet_xor_unit units=10
xc7_0 osc dc7 vdd vss larvet_xor_unit units=10
xc7_1 r1 dc7 vdd vss larvet_xor_unit units=10
xc7_2 r2 dc7 vdd vss larvet_xor_unit units=10
xc8_0 osc dc8 vdd vss larvet_xor_unit units=10
xc8_1 r1 dc8 vdd vss larvet_xor_unit units=10
xc8_2 r2 dc8 vdd vss larvet_xor_unit units=10
xc9_0 osc dc9 vdd vss larvet_xor_unit units=10
xc9_1 r1 dc9 vdd vss larvet_xor_unit units=10
xc9_2 r2 dc9 vdd vss larvet_xor_unit units=10
xc10_0 osc dc10 vdd vss larvet_xor_unit units=10
xc10_1 r1 dc10 vdd vss larvet_xor_unit units=10
xc10_2 r2 dc10 vdd vss larvet_xor_unit units=10
xc11_0 osc dc11 vdd vss larvet_xor_unit units=10
xc11_1 r1 dc11 vdd vss larvet_xor_unit units=10
xc11_2 r2 dc11 vdd vss larvet_xor_unit units=10
xc12_0 osc dc12 vdd vss larvet_xor_unit units=10
xc12_1 r1 dc12 vdd vss larvet_xor_unit units=10
xc12_2 r2 dc12 vdd vss larvet_xor_unit units=10
xc13_0 osc dc13 vdd vss larvet_xor_unit units=10
xc13_1 r1 dc13 vdd vss larvet_xor_unit units=10
xc13_2 r2 dc13 vdd vss larvet_xor_unit units=10
xc14_0 osc dc14 vdd vss larvet_xor_unit units=10
xc14_1 r1 dc14 vdd vss larvet_xor_unit units=10
xc14_2 r2 dc14 vdd vss larvet_xor_unit units=10

* fine bank
* binary groups of 1, 2, 4 and 8 units and seven unary lines of 16, so that no carry switches more
* than 31 units. the groups keep their old spread, five units a stage, and each unary line puts six
* on the stage after the last line's six, so that each stage carries 42 or 43
xfb0_0 osc dfb0 vdd vss larvet_xor_unit units=1
xfb1_1 r1 dfb1 vdd vss larvet_xor_unit units=1
xfb1_2 r2 dfb1 vdd vss larvet_xor_unit units=1
xfb2_0 osc dfb2 vdd vss larvet_xor_unit units=2
xfb2_1 r1 dfb2 vdd vss larvet_xor_unit units=1
xfb2_2 r2 dfb2 vdd vss larvet_xor_unit units=1
xfb3_0 osc dfb3 vdd vss larvet_xor_unit units=2
xfb3_1 r1 dfb3 vdd vss larvet_xor_unit units=3
xfb3_2 r2 dfb3 vdd vss larvet_xor_unit units=3
xfu0_0 osc dfu0 vdd vss larvet_xor_unit units=6
xfu0_1 r1 dfu0 vdd vss larvet_xor_unit units=5
xfu0_2 r2 dfu0 vdd vss larvet_xor_unit units=5
xfu1_0 osc dfu1 vdd vss larvet_xor_unit units=5
xfu1_1 r1 dfu1 vdd vss larvet_xor_unit units=6
xfu1_2 r2 dfu1 vdd vss larvet_xor_unit units=5
xfu2_0 osc dfu2 vdd vss larvet_xor_unit units=5
xfu2_1 r1 dfu2 vdd vss larvet_xor_unit units=5
xfu2_2 r2 dfu2 vdd vss larvet_xor_unit units=6
xfu3_0 osc dfu3 vdd vss larvet_xor_unit units=6
xfu3_1 r1 dfu3 vdd vss larvet_xor_unit units=5
xfu3_2 r2 dfu3 vdd vss larvet_xor_unit units=5
xfu4_0 osc dfu4 vdd vss larvet_xor_unit units=5
xfu4_1 r1 dfu4 vdd vss larvet_xor_unit units=6
xfu4_2 r2 dfu4 vdd vss larvet_xor_unit units=5
xfu5_0 osc dfu5 vdd vss larvet_xor_unit units=5
xfu5_1 r1 dfu5 vdd vss larvet_xor_unit units=5
xfu5_2 r2 dfu5 vdd vss larvet_xor_unit units=6
xfu6_0 osc dfu6 vdd vss larvet_xor_unit units=6
xfu6_1 r1 dfu6 vdd vss larvet_xor_unit units=5
xfu6_2 r2 dfu6 vdd vss larvet_xor_unit units=5

* estimated wire
* floorplan: the three stages side by side, each a column of 13 rows of 16 unit cells (3 um by 10 um)
* along its ring node, the line drivers below. a ring node runs 13 row straps of 48 um, a 130 um spine and
* about 150 um to its inverters and the next stage, near 1 mm or 100 ff at 0.1 ff/um. a bank line crosses
* the three columns, 200 um, plus 50 um a column for each extra row it needs. vring 300 um over the
* inverters, header and decoupling. each group's s strap is in larvet_xor_unit
cw_osc osc vss 100f
cw_r1 r1 vss 100f
cw_r2 r2 vss 100f
cw_vring vring vss 30f
cw_hd0 hd0 vss 2f
cw_hg0 hg0 vss 1f
cw_hd1 hd1 vss 2f
cw_hg1 hg1 vss 1f
cw_hd2 hd2 vss 2f
cw_hg2 hg2 vss 1f
cw_hd3 hd3 vss 2f
cw_hg3 hg3 vss 1f
cw_dc0 dc0 vss 20f
cw_dbc0 dbc0 vss 2f
cw_dc1 dc1 vss 20f
cw_dbc1 dbc1 vss 2f
cw_dc2 dc2 vss 20f
cw_dbc2 dbc2 vss 2f
cw_dc3 dc3 vss 20f
cw_dbc3 dbc3 vss 2f
cw_dc4 dc4 vss 20f
cw_dbc4 dbc4 vss 2f
cw_dc5 dc5 vss 20f
cw_dbc5 dbc5 vss 2f
cw_dc6 dc6 vss 20f
cw_dbc6 dbc6 vss 2f
cw_dc7 dc7 vss 20f
cw_dbc7 dbc7 vss 2f
cw_dc8 dc8 vss 20f
cw_dbc8 dbc8 vss 2f
cw_dc9 dc9 vss 20f
cw_dbc9 dbc9 vss 2f
cw_dc10 dc10 vss 20f
cw_dbc10 dbc10 vss 2f
cw_dc11 dc11 vss 20f
cw_dbc11 dbc11 vss 2f
cw_dc12 dc12 vss 20f
cw_dbc12 dbc12 vss 2f
cw_dc13 dc13 vss 20f
cw_dbc13 dbc13 vss 2f
cw_dc14 dc14 vss 20f
cw_dbc14 dbc14 vss 2f
cw_dfb0 dfb0 vss 20f
cw_dbfb0 dbfb0 vss 2f
cw_dfb1 dfb1 vss 20f
cw_dbfb1 dbfb1 vss 2f
cw_dfb2 dfb2 vss 20f
cw_dbfb2 dbfb2 vss 2f
cw_dfb3 dfb3 vss 20f
cw_dbfb3 dbfb3 vss 2f
cw_dfu0 dfu0 vss 20f
cw_dbfu0 dbfu0 vss 2f
cw_dfu1 dfu1 vss 20f
cw_dbfu1 dbfu1 vss 2f
cw_dfu2 dfu2 vss 20f
cw_dbfu2 dbfu2 vss 2f
cw_dfu3 dfu3 vss 20f
cw_dbfu3 dbfu3 vss 2f
cw_dfu4 dfu4 vss 20f
cw_dbfu4 dbfu4 vss 2f
cw_dfu5 dfu5 vss 20f
cw_dbfu5 dbfu5 vss 2f
cw_dfu6 dfu6 vss 20f
cw_dbfu6 dbfu6 vss 2f

.ends larvet_ring
