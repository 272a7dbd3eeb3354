* larvet ring oscillator

.subckt larvet_ring vdd vss vbp hdr0 hdr1 hdr2 c0 c1 c2 c3 f0 f1 f2 f3 f4 f5 f6 osc vring

* header
* segments of 2, 3 and 6 units, so codes 1 to 7 give 2, 3, 5, 6, 8, 9 and 11 units and the slow
* headers' spans still overlap. a unit is 32 um of low-vt source in 4 um fingers, with 48 um of
* switch to vring and 48 um to the dump node. the source never stops: a deselected segment's
* current is steered to the dump node, so the source stays on and its gate charge on vbp hardly
* moves when the segment is switched
xmph0 hd0 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=0.5 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 ; 2 units, low-vt for headroom at ss and -40 c
xmps0 vring hg0 hd0 vdd sky130_fd_pr__pfet_01v8 w=96 l=0.15 nf=24 ad=13.92 as=15.08 pd=103 ps=111.5 ; under 50 mv drop
xmpd0 dump hq0 hd0 vdd sky130_fd_pr__pfet_01v8 w=96 l=0.15 nf=24 ad=13.92 as=15.08 pd=103 ps=111.5 ; same as the vring switch, so hd0 sits alike on either side
xmph1 hd1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=0.5 nf=24 ad=13.92 as=15.08 pd=103 ps=111.5 ; 3 units
xmps1 vring hg1 hd1 vdd sky130_fd_pr__pfet_01v8 w=144 l=0.15 nf=36 ad=20.88 as=22.04 pd=154.4 ps=163
xmpd1 dump hq1 hd1 vdd sky130_fd_pr__pfet_01v8 w=144 l=0.15 nf=36 ad=20.88 as=22.04 pd=154.4 ps=163
xmph2 hd2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=192 l=0.5 nf=48 ad=27.84 as=29 pd=205.9 ps=214.5 ; 6 units
xmps2 vring hg2 hd2 vdd sky130_fd_pr__pfet_01v8 w=288 l=0.15 nf=72 ad=41.76 as=42.92 pd=308.9 ps=317.5
xmpd2 dump hq2 hd2 vdd sky130_fd_pr__pfet_01v8 w=288 l=0.15 nf=72 ad=41.76 as=42.92 pd=308.9 ps=317.5

* dump node
* mrl copies vring down by one pmos gate-source voltage and mrf copies it back up. mrf runs at
* several times mrl's current density when most segments are dumped, so the dump node sits above
* vring by about the fall of vring from the top header, and a steered segment's drain stays near
* where it was at header 7. both are low-vt because a standard-vt shift leaves gl near vss at ss
* and -40 c
xmrl vring gl gl vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; about 10 ua from vring, well under 1 % of the ring's
xrl gl vss vss sky130_fd_pr__res_xhigh_po_0p35 l=8 ; sets mrl's current
xmrf dump gl vss vdd sky130_fd_pr__pfet_01v8_lvt w=56 l=0.35 nf=14 ad=8.12 as=9.28 pd=60.06 ps=68.64 ; width set from the charge that a step from 7 to 1 moves at ss
cw_dump dump vss 20f ; estimated wire, a spine along the three segments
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
cw_hb0 hb0 vss 1f ; estimated wire
cw_hb1 hb1 vss 1f ; estimated wire
cw_hb2 hb2 vss 1f ; estimated wire
cw_hq0 hq0 vss 1f ; estimated wire
cw_hq1 hq1 vss 1f ; estimated wire
cw_hq2 hq2 vss 2f ; estimated wire

* ring
xmrp0 r1 osc vring vring sky130_fd_pr__pfet_01v8 w=56 l=0.15 nf=14 ad=8.12 as=9.28 pd=60.06 ps=68.64 ; minimum length, the top band needs the speed
xmrn0 r1 osc vss vss sky130_fd_pr__nfet_01v8 w=28 l=0.15 nf=7 ad=4.64 as=4.64 pd=34.32 ps=34.32 ; half the pmos width
xmrp1 r2 r1 vring vring sky130_fd_pr__pfet_01v8 w=56 l=0.15 nf=14 ad=8.12 as=9.28 pd=60.06 ps=68.64 ; minimum length, the top band needs the speed
xmrn1 r2 r1 vss vss sky130_fd_pr__nfet_01v8 w=28 l=0.15 nf=7 ad=4.64 as=4.64 pd=34.32 ps=34.32 ; half the pmos width
xmrp2 osc r2 vring vring sky130_fd_pr__pfet_01v8 w=56 l=0.15 nf=14 ad=8.12 as=9.28 pd=60.06 ps=68.64 ; minimum length, the top band needs the speed
xmrn2 osc r2 vss vss sky130_fd_pr__nfet_01v8 w=28 l=0.15 nf=7 ad=4.64 as=4.64 pd=34.32 ps=34.32 ; half the pmos width

* vring decoupling
xmdec vss vring vss vss sky130_fd_pr__nfet_01v8 w=40 l=8 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 ; about 2.7 pf of gate oxide

* bank line drivers on vring, a bit of 1 pulls its line low
xmdnc0 dc0 c0 vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 nf=2 ad=0.9135 as=1.827 pd=6.88 ps=13.76 ; holds the line low against the cells
xmdpc0 dc0 c0 vring vring sky130_fd_pr__pfet_01v8 w=12.6 l=0.15 nf=4 ad=1.827 as=2.74 pd=13.76 ps=20.64 ; on vring, feeds the cells' n1 current
xmdnc1 dc1 c1 vss vss sky130_fd_pr__nfet_01v8 w=12.6 l=0.15 nf=4 ad=1.827 as=2.74 pd=13.76 ps=20.64 ; holds the line low against the cells
xmdpc1 dc1 c1 vring vring sky130_fd_pr__pfet_01v8 w=25.2 l=0.15 nf=7 ad=4.176 as=4.176 pd=31.12 ps=31.12 ; on vring, feeds the cells' n1 current
xmdnc2 dc2 c2 vss vss sky130_fd_pr__nfet_01v8 w=25.2 l=0.15 nf=7 ad=4.176 as=4.176 pd=31.12 ps=31.12 ; holds the line low against the cells
xmdpc2 dc2 c2 vring vring sky130_fd_pr__pfet_01v8 w=50.4 l=0.15 nf=13 ad=7.87 as=7.87 pd=58.34 ps=58.34 ; on vring, feeds the cells' n1 current
xmdnc3 dc3 c3 vss vss sky130_fd_pr__nfet_01v8 w=50.4 l=0.15 nf=13 ad=7.87 as=7.87 pd=58.34 ps=58.34 ; holds the line low against the cells
xmdpc3 dc3 c3 vring vring sky130_fd_pr__pfet_01v8 w=100.8 l=0.15 nf=26 ad=14.62 as=15.74 pd=108.3 ps=116.7 ; on vring, feeds the cells' n1 current
xmdnf0 df0 f0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; holds the line low against the cells
xmdpf0 df0 f0 vring vring sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; on vring, feeds the cells' n1 current
xmdnf1 df1 f1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; holds the line low against the cells
xmdpf1 df1 f1 vring vring sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; on vring, feeds the cells' n1 current
xmdnf2 df2 f2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; holds the line low against the cells
xmdpf2 df2 f2 vring vring sky130_fd_pr__pfet_01v8 w=0.67 l=0.15 nf=1 ad=0.1943 as=0.1943 pd=1.92 ps=1.92 ; on vring, feeds the cells' n1 current
xmdnf3 df3 f3 vss vss sky130_fd_pr__nfet_01v8 w=0.67 l=0.15 nf=1 ad=0.1943 as=0.1943 pd=1.92 ps=1.92 ; holds the line low against the cells
xmdpf3 df3 f3 vring vring sky130_fd_pr__pfet_01v8 w=1.34 l=0.15 nf=1 ad=0.3886 as=0.3886 pd=3.26 ps=3.26 ; on vring, feeds the cells' n1 current
xmdnf4 df4 f4 vss vss sky130_fd_pr__nfet_01v8 w=1.34 l=0.15 nf=1 ad=0.3886 as=0.3886 pd=3.26 ps=3.26 ; holds the line low against the cells
xmdpf4 df4 f4 vring vring sky130_fd_pr__pfet_01v8 w=2.69 l=0.15 nf=1 ad=0.7801 as=0.7801 pd=5.96 ps=5.96 ; on vring, feeds the cells' n1 current
xmdnf5 df5 f5 vss vss sky130_fd_pr__nfet_01v8 w=2.69 l=0.15 nf=1 ad=0.7801 as=0.7801 pd=5.96 ps=5.96 ; holds the line low against the cells
xmdpf5 df5 f5 vring vring sky130_fd_pr__pfet_01v8 w=5.38 l=0.15 nf=2 ad=0.7801 as=1.56 pd=5.96 ps=11.92 ; on vring, feeds the cells' n1 current
xmdnf6 df6 f6 vss vss sky130_fd_pr__nfet_01v8 w=5.38 l=0.15 nf=2 ad=0.7801 as=1.56 pd=5.96 ps=11.92 ; holds the line low against the cells
xmdpf6 df6 f6 vring vring sky130_fd_pr__pfet_01v8 w=10.75 l=0.15 nf=3 ad=2.078 as=2.078 pd=15.49 ps=15.49 ; on vring, feeds the cells' n1 current

* xor loads
* each cell has n1's gate on its line, not on the ring node, so that no cell puts a dc path
* on the ring. a low line turns p1 on and adds the cell's inner node to x, so a bit of 1 slows the ring
xmxac0_0 sc0_0 dc0 osc vring sky130_fd_pr__pfet_01v8 w=55.44 l=0.15 nf=14 ad=8.039 as=9.187 pd=59.5 ps=68 ; 15 units, line low passes x
xmxbc0_0 sc0_0 osc dc0 vring sky130_fd_pr__pfet_01v8 w=6.93 l=0.15 nf=2 ad=1.005 as=2.01 pd=7.51 ps=15.02 ; an eighth of mxa, small gate load on x
xmxcc0_0 sc0_0 dc0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum and long, only resets s in idle
xmxac0_1 sc0_1 dc0 r1 vring sky130_fd_pr__pfet_01v8 w=55.44 l=0.15 nf=14 ad=8.039 as=9.187 pd=59.5 ps=68 ; 15 units, line low passes x
xmxbc0_1 sc0_1 r1 dc0 vring sky130_fd_pr__pfet_01v8 w=6.93 l=0.15 nf=2 ad=1.005 as=2.01 pd=7.51 ps=15.02 ; an eighth of mxa, small gate load on x
xmxcc0_1 sc0_1 dc0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum and long, only resets s in idle
xmxac0_2 sc0_2 dc0 r2 vring sky130_fd_pr__pfet_01v8 w=55.44 l=0.15 nf=14 ad=8.039 as=9.187 pd=59.5 ps=68 ; 15 units, line low passes x
xmxbc0_2 sc0_2 r2 dc0 vring sky130_fd_pr__pfet_01v8 w=6.93 l=0.15 nf=2 ad=1.005 as=2.01 pd=7.51 ps=15.02 ; an eighth of mxa, small gate load on x
xmxcc0_2 sc0_2 dc0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum and long, only resets s in idle
xmxac1_0 sc1_0 dc1 osc vring sky130_fd_pr__pfet_01v8 w=110.88 l=0.15 nf=28 ad=16.08 as=17.23 pd=119 ps=127.5 ; 30 units, line low passes x
xmxbc1_0 sc1_0 osc dc1 vring sky130_fd_pr__pfet_01v8 w=13.86 l=0.15 nf=4 ad=2.01 as=3.015 pd=15.02 ps=22.53 ; an eighth of mxa, small gate load on x
xmxcc1_0 sc1_0 dc1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum and long, only resets s in idle
xmxac1_1 sc1_1 dc1 r1 vring sky130_fd_pr__pfet_01v8 w=110.88 l=0.15 nf=28 ad=16.08 as=17.23 pd=119 ps=127.5 ; 30 units, line low passes x
xmxbc1_1 sc1_1 r1 dc1 vring sky130_fd_pr__pfet_01v8 w=13.86 l=0.15 nf=4 ad=2.01 as=3.015 pd=15.02 ps=22.53 ; an eighth of mxa, small gate load on x
xmxcc1_1 sc1_1 dc1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum and long, only resets s in idle
xmxac1_2 sc1_2 dc1 r2 vring sky130_fd_pr__pfet_01v8 w=110.88 l=0.15 nf=28 ad=16.08 as=17.23 pd=119 ps=127.5 ; 30 units, line low passes x
xmxbc1_2 sc1_2 r2 dc1 vring sky130_fd_pr__pfet_01v8 w=13.86 l=0.15 nf=4 ad=2.01 as=3.015 pd=15.02 ps=22.53 ; an eighth of mxa, small gate load on x
xmxcc1_2 sc1_2 dc1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum and long, only resets s in idle
xmxac2_0 sc2_0 dc2 osc vring sky130_fd_pr__pfet_01v8 w=221.76 l=0.15 nf=56 ad=32.16 as=33.3 pd=238 ps=246.5 ; 60 units, line low passes x
xmxbc2_0 sc2_0 osc dc2 vring sky130_fd_pr__pfet_01v8 w=27.72 l=0.15 nf=7 ad=4.594 as=4.594 pd=34 ps=34 ; an eighth of mxa, small gate load on x
xmxcc2_0 sc2_0 dc2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum and long, only resets s in idle
xmxac2_1 sc2_1 dc2 r1 vring sky130_fd_pr__pfet_01v8 w=221.76 l=0.15 nf=56 ad=32.16 as=33.3 pd=238 ps=246.5 ; 60 units, line low passes x
xmxbc2_1 sc2_1 r1 dc2 vring sky130_fd_pr__pfet_01v8 w=27.72 l=0.15 nf=7 ad=4.594 as=4.594 pd=34 ps=34 ; an eighth of mxa, small gate load on x
xmxcc2_1 sc2_1 dc2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum and long, only resets s in idle
xmxac2_2 sc2_2 dc2 r2 vring sky130_fd_pr__pfet_01v8 w=221.76 l=0.15 nf=56 ad=32.16 as=33.3 pd=238 ps=246.5 ; 60 units, line low passes x
xmxbc2_2 sc2_2 r2 dc2 vring sky130_fd_pr__pfet_01v8 w=27.72 l=0.15 nf=7 ad=4.594 as=4.594 pd=34 ps=34 ; an eighth of mxa, small gate load on x
xmxcc2_2 sc2_2 dc2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum and long, only resets s in idle
xmxac3_0 sc3_0 dc3 osc vring sky130_fd_pr__pfet_01v8 w=443.52 l=0.15 nf=111 ad=64.89 as=64.89 pd=480 ps=480 ; 120 units, line low passes x
xmxbc3_0 sc3_0 osc dc3 vring sky130_fd_pr__pfet_01v8 w=55.44 l=0.15 nf=14 ad=8.039 as=9.187 pd=59.5 ps=68 ; an eighth of mxa, small gate load on x
xmxcc3_0 sc3_0 dc3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum and long, only resets s in idle
xmxac3_1 sc3_1 dc3 r1 vring sky130_fd_pr__pfet_01v8 w=443.52 l=0.15 nf=111 ad=64.89 as=64.89 pd=480 ps=480 ; 120 units, line low passes x
xmxbc3_1 sc3_1 r1 dc3 vring sky130_fd_pr__pfet_01v8 w=55.44 l=0.15 nf=14 ad=8.039 as=9.187 pd=59.5 ps=68 ; an eighth of mxa, small gate load on x
xmxcc3_1 sc3_1 dc3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum and long, only resets s in idle
xmxac3_2 sc3_2 dc3 r2 vring sky130_fd_pr__pfet_01v8 w=443.52 l=0.15 nf=111 ad=64.89 as=64.89 pd=480 ps=480 ; 120 units, line low passes x
xmxbc3_2 sc3_2 r2 dc3 vring sky130_fd_pr__pfet_01v8 w=55.44 l=0.15 nf=14 ad=8.039 as=9.187 pd=59.5 ps=68 ; an eighth of mxa, small gate load on x
xmxcc3_2 sc3_2 dc3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum and long, only resets s in idle
xmxaf0_0 sf0_0 df0 osc vring sky130_fd_pr__pfet_01v8 w=3.7 l=0.15 nf=1 ad=1.073 as=1.073 pd=7.98 ps=7.98 ; 1 unit, line low passes x
xmxbf0_0 sf0_0 osc df0 vring sky130_fd_pr__pfet_01v8 w=0.46 l=0.15 nf=1 ad=0.1334 as=0.1334 pd=1.5 ps=1.5 ; an eighth of mxa, small gate load on x
xmxcf0_0 sf0_0 df0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum and long, only resets s in idle
xmxaf1_1 sf1_1 df1 r1 vring sky130_fd_pr__pfet_01v8 w=3.7 l=0.15 nf=1 ad=1.073 as=1.073 pd=7.98 ps=7.98 ; 1 unit, line low passes x
xmxbf1_1 sf1_1 r1 df1 vring sky130_fd_pr__pfet_01v8 w=0.46 l=0.15 nf=1 ad=0.1334 as=0.1334 pd=1.5 ps=1.5 ; an eighth of mxa, small gate load on x
xmxcf1_1 sf1_1 df1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum and long, only resets s in idle
xmxaf1_2 sf1_2 df1 r2 vring sky130_fd_pr__pfet_01v8 w=3.7 l=0.15 nf=1 ad=1.073 as=1.073 pd=7.98 ps=7.98 ; 1 unit, line low passes x
xmxbf1_2 sf1_2 r2 df1 vring sky130_fd_pr__pfet_01v8 w=0.46 l=0.15 nf=1 ad=0.1334 as=0.1334 pd=1.5 ps=1.5 ; an eighth of mxa, small gate load on x
xmxcf1_2 sf1_2 df1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum and long, only resets s in idle
xmxaf2_0 sf2_0 df2 osc vring sky130_fd_pr__pfet_01v8 w=7.39 l=0.15 nf=2 ad=1.072 as=2.143 pd=7.97 ps=15.94 ; 2 units, line low passes x
xmxbf2_0 sf2_0 osc df2 vring sky130_fd_pr__pfet_01v8 w=0.92 l=0.15 nf=1 ad=0.2668 as=0.2668 pd=2.42 ps=2.42 ; an eighth of mxa, small gate load on x
xmxcf2_0 sf2_0 df2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum and long, only resets s in idle
xmxaf2_1 sf2_1 df2 r1 vring sky130_fd_pr__pfet_01v8 w=3.7 l=0.15 nf=1 ad=1.073 as=1.073 pd=7.98 ps=7.98 ; 1 unit, line low passes x
xmxbf2_1 sf2_1 r1 df2 vring sky130_fd_pr__pfet_01v8 w=0.46 l=0.15 nf=1 ad=0.1334 as=0.1334 pd=1.5 ps=1.5 ; an eighth of mxa, small gate load on x
xmxcf2_1 sf2_1 df2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum and long, only resets s in idle
xmxaf2_2 sf2_2 df2 r2 vring sky130_fd_pr__pfet_01v8 w=3.7 l=0.15 nf=1 ad=1.073 as=1.073 pd=7.98 ps=7.98 ; 1 unit, line low passes x
xmxbf2_2 sf2_2 r2 df2 vring sky130_fd_pr__pfet_01v8 w=0.46 l=0.15 nf=1 ad=0.1334 as=0.1334 pd=1.5 ps=1.5 ; an eighth of mxa, small gate load on x
xmxcf2_2 sf2_2 df2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum and long, only resets s in idle
xmxaf3_0 sf3_0 df3 osc vring sky130_fd_pr__pfet_01v8 w=7.39 l=0.15 nf=2 ad=1.072 as=2.143 pd=7.97 ps=15.94 ; 2 units, line low passes x
xmxbf3_0 sf3_0 osc df3 vring sky130_fd_pr__pfet_01v8 w=0.92 l=0.15 nf=1 ad=0.2668 as=0.2668 pd=2.42 ps=2.42 ; an eighth of mxa, small gate load on x
xmxcf3_0 sf3_0 df3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum and long, only resets s in idle
xmxaf3_1 sf3_1 df3 r1 vring sky130_fd_pr__pfet_01v8 w=11.09 l=0.15 nf=3 ad=2.144 as=2.144 pd=15.95 ps=15.95 ; 3 units, line low passes x
xmxbf3_1 sf3_1 r1 df3 vring sky130_fd_pr__pfet_01v8 w=1.39 l=0.15 nf=1 ad=0.4031 as=0.4031 pd=3.36 ps=3.36 ; an eighth of mxa, small gate load on x
xmxcf3_1 sf3_1 df3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum and long, only resets s in idle
xmxaf3_2 sf3_2 df3 r2 vring sky130_fd_pr__pfet_01v8 w=11.09 l=0.15 nf=3 ad=2.144 as=2.144 pd=15.95 ps=15.95 ; 3 units, line low passes x
xmxbf3_2 sf3_2 r2 df3 vring sky130_fd_pr__pfet_01v8 w=1.39 l=0.15 nf=1 ad=0.4031 as=0.4031 pd=3.36 ps=3.36 ; an eighth of mxa, small gate load on x
xmxcf3_2 sf3_2 df3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum and long, only resets s in idle
xmxaf4_0 sf4_0 df4 osc vring sky130_fd_pr__pfet_01v8 w=22.18 l=0.15 nf=6 ad=3.216 as=4.288 pd=23.92 ps=31.89 ; 6 units, line low passes x
xmxbf4_0 sf4_0 osc df4 vring sky130_fd_pr__pfet_01v8 w=2.77 l=0.15 nf=1 ad=0.8033 as=0.8033 pd=6.12 ps=6.12 ; an eighth of mxa, small gate load on x
xmxcf4_0 sf4_0 df4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum and long, only resets s in idle
xmxaf4_1 sf4_1 df4 r1 vring sky130_fd_pr__pfet_01v8 w=18.48 l=0.15 nf=5 ad=3.216 as=3.216 pd=23.92 ps=23.92 ; 5 units, line low passes x
xmxbf4_1 sf4_1 r1 df4 vring sky130_fd_pr__pfet_01v8 w=2.31 l=0.15 nf=1 ad=0.6699 as=0.6699 pd=5.2 ps=5.2 ; an eighth of mxa, small gate load on x
xmxcf4_1 sf4_1 df4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum and long, only resets s in idle
xmxaf4_2 sf4_2 df4 r2 vring sky130_fd_pr__pfet_01v8 w=18.48 l=0.15 nf=5 ad=3.216 as=3.216 pd=23.92 ps=23.92 ; 5 units, line low passes x
xmxbf4_2 sf4_2 r2 df4 vring sky130_fd_pr__pfet_01v8 w=2.31 l=0.15 nf=1 ad=0.6699 as=0.6699 pd=5.2 ps=5.2 ; an eighth of mxa, small gate load on x
xmxcf4_2 sf4_2 df4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum and long, only resets s in idle
xmxaf5_0 sf5_0 df5 osc vring sky130_fd_pr__pfet_01v8 w=36.96 l=0.15 nf=10 ad=5.359 as=6.431 pd=39.86 ps=47.83 ; 10 units, line low passes x
xmxbf5_0 sf5_0 osc df5 vring sky130_fd_pr__pfet_01v8 w=4.62 l=0.15 nf=2 ad=0.6699 as=1.34 pd=5.2 ps=10.4 ; an eighth of mxa, small gate load on x
xmxcf5_0 sf5_0 df5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum and long, only resets s in idle
xmxaf5_1 sf5_1 df5 r1 vring sky130_fd_pr__pfet_01v8 w=40.66 l=0.15 nf=11 ad=6.432 as=6.432 pd=47.84 ps=47.84 ; 11 units, line low passes x
xmxbf5_1 sf5_1 r1 df5 vring sky130_fd_pr__pfet_01v8 w=5.08 l=0.15 nf=2 ad=0.7366 as=1.473 pd=5.66 ps=11.32 ; an eighth of mxa, small gate load on x
xmxcf5_1 sf5_1 df5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum and long, only resets s in idle
xmxaf5_2 sf5_2 df5 r2 vring sky130_fd_pr__pfet_01v8 w=40.66 l=0.15 nf=11 ad=6.432 as=6.432 pd=47.84 ps=47.84 ; 11 units, line low passes x
xmxbf5_2 sf5_2 r2 df5 vring sky130_fd_pr__pfet_01v8 w=5.08 l=0.15 nf=2 ad=0.7366 as=1.473 pd=5.66 ps=11.32 ; an eighth of mxa, small gate load on x
xmxcf5_2 sf5_2 df5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum and long, only resets s in idle
xmxaf6_0 sf6_0 df6 osc vring sky130_fd_pr__pfet_01v8 w=81.31 l=0.15 nf=21 ad=12.35 as=12.35 pd=91.56 ps=91.56 ; 22 units, line low passes x
xmxbf6_0 sf6_0 osc df6 vring sky130_fd_pr__pfet_01v8 w=10.16 l=0.15 nf=3 ad=1.964 as=1.964 pd=14.71 ps=14.71 ; an eighth of mxa, small gate load on x
xmxcf6_0 sf6_0 df6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum and long, only resets s in idle
xmxaf6_1 sf6_1 df6 r1 vring sky130_fd_pr__pfet_01v8 w=77.62 l=0.15 nf=20 ad=11.25 as=12.38 pd=83.42 ps=91.76 ; 21 units, line low passes x
xmxbf6_1 sf6_1 r1 df6 vring sky130_fd_pr__pfet_01v8 w=9.7 l=0.15 nf=3 ad=1.875 as=1.875 pd=14.09 ps=14.09 ; an eighth of mxa, small gate load on x
xmxcf6_1 sf6_1 df6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum and long, only resets s in idle
xmxaf6_2 sf6_2 df6 r2 vring sky130_fd_pr__pfet_01v8 w=77.62 l=0.15 nf=20 ad=11.25 as=12.38 pd=83.42 ps=91.76 ; 21 units, line low passes x
xmxbf6_2 sf6_2 r2 df6 vring sky130_fd_pr__pfet_01v8 w=9.7 l=0.15 nf=3 ad=1.875 as=1.875 pd=14.09 ps=14.09 ; an eighth of mxa, small gate load on x
xmxcf6_2 sf6_2 df6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum and long, only resets s in idle

* estimated wire
cw_osc osc vss 10f
cw_r1 r1 vss 10f
cw_r2 r2 vss 10f
cw_vring vring vss 10f
cw_hd0 hd0 vss 2f
cw_hg0 hg0 vss 1f
cw_hd1 hd1 vss 2f
cw_hg1 hg1 vss 1f
cw_hd2 hd2 vss 2f
cw_hg2 hg2 vss 1f
cw_dc0 dc0 vss 3f
cw_dc1 dc1 vss 5f
cw_dc2 dc2 vss 9f
cw_dc3 dc3 vss 17f
cw_df0 df0 vss 2f
cw_df1 df1 vss 2f
cw_df2 df2 vss 2f
cw_df3 df3 vss 2f
cw_df4 df4 vss 2f
cw_df5 df5 vss 2f
cw_df6 df6 vss 3f

.ends larvet_ring
