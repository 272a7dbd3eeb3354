* larvet ring oscillator

.subckt larvet_ring vdd vss vbp hdr0 hdr1 hdr2 c0 c1 c2 c3 f0 f1 f2 f3 f4 f5 f6 osc vring

* header
xmph0 hd0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.5 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 ; 1 unit, gate always on vbp
xmps0 vring hg0 hd0 vdd sky130_fd_pr__pfet_01v8 w=96 l=0.15 nf=24 ad=13.92 as=15.08 pd=103 ps=111.5 ; drain switch, under 50 mv drop
xmph1 hd1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=128 l=0.5 nf=32 ad=18.56 as=19.72 pd=137.3 ps=145.9 ; 2 units, gate always on vbp
xmps1 vring hg1 hd1 vdd sky130_fd_pr__pfet_01v8 w=192 l=0.15 nf=48 ad=27.84 as=29 pd=205.9 ps=214.5 ; drain switch, under 50 mv drop
xmph2 hd2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=256 l=0.5 nf=64 ad=37.12 as=38.28 pd=274.6 ps=283.1 ; 4 units, gate always on vbp
xmps2 vring hg2 hd2 vdd sky130_fd_pr__pfet_01v8 w=384 l=0.15 nf=96 ad=55.68 as=56.84 pd=411.8 ps=420.4 ; drain switch, under 50 mv drop

* header switch drivers
xmhn0 hg0 hdr0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static line
xmhp0 hg0 hdr0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; static line
xmhn1 hg1 hdr1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static line
xmhp1 hg1 hdr1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; static line
xmhn2 hg2 hdr2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static line
xmhp2 hg2 hdr2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; static line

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
xmxac0_0 sc0_0 dc0 osc vring sky130_fd_pr__pfet_01v8 w=84 l=0.15 nf=21 ad=12.76 as=12.76 pd=94.38 ps=94.38 ; 25 units, line low passes x
xmxbc0_0 sc0_0 osc dc0 vring sky130_fd_pr__pfet_01v8 w=10.5 l=0.15 nf=3 ad=2.03 as=2.03 pd=15.16 ps=15.16 ; an eighth of mxa, small gate load on x
xmxcc0_0 sc0_0 dc0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum and long, only resets s in idle
xmxac0_1 sc0_1 dc0 r1 vring sky130_fd_pr__pfet_01v8 w=84 l=0.15 nf=21 ad=12.76 as=12.76 pd=94.38 ps=94.38 ; 25 units, line low passes x
xmxbc0_1 sc0_1 r1 dc0 vring sky130_fd_pr__pfet_01v8 w=10.5 l=0.15 nf=3 ad=2.03 as=2.03 pd=15.16 ps=15.16 ; an eighth of mxa, small gate load on x
xmxcc0_1 sc0_1 dc0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum and long, only resets s in idle
xmxac0_2 sc0_2 dc0 r2 vring sky130_fd_pr__pfet_01v8 w=84 l=0.15 nf=21 ad=12.76 as=12.76 pd=94.38 ps=94.38 ; 25 units, line low passes x
xmxbc0_2 sc0_2 r2 dc0 vring sky130_fd_pr__pfet_01v8 w=10.5 l=0.15 nf=3 ad=2.03 as=2.03 pd=15.16 ps=15.16 ; an eighth of mxa, small gate load on x
xmxcc0_2 sc0_2 dc0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum and long, only resets s in idle
xmxac1_0 sc1_0 dc1 osc vring sky130_fd_pr__pfet_01v8 w=168 l=0.15 nf=42 ad=24.36 as=25.52 pd=180.2 ps=188.8 ; 50 units, line low passes x
xmxbc1_0 sc1_0 osc dc1 vring sky130_fd_pr__pfet_01v8 w=21 l=0.15 nf=6 ad=3.045 as=4.06 pd=22.74 ps=30.32 ; an eighth of mxa, small gate load on x
xmxcc1_0 sc1_0 dc1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum and long, only resets s in idle
xmxac1_1 sc1_1 dc1 r1 vring sky130_fd_pr__pfet_01v8 w=168 l=0.15 nf=42 ad=24.36 as=25.52 pd=180.2 ps=188.8 ; 50 units, line low passes x
xmxbc1_1 sc1_1 r1 dc1 vring sky130_fd_pr__pfet_01v8 w=21 l=0.15 nf=6 ad=3.045 as=4.06 pd=22.74 ps=30.32 ; an eighth of mxa, small gate load on x
xmxcc1_1 sc1_1 dc1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum and long, only resets s in idle
xmxac1_2 sc1_2 dc1 r2 vring sky130_fd_pr__pfet_01v8 w=168 l=0.15 nf=42 ad=24.36 as=25.52 pd=180.2 ps=188.8 ; 50 units, line low passes x
xmxbc1_2 sc1_2 r2 dc1 vring sky130_fd_pr__pfet_01v8 w=21 l=0.15 nf=6 ad=3.045 as=4.06 pd=22.74 ps=30.32 ; an eighth of mxa, small gate load on x
xmxcc1_2 sc1_2 dc1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum and long, only resets s in idle
xmxac2_0 sc2_0 dc2 osc vring sky130_fd_pr__pfet_01v8 w=336 l=0.15 nf=84 ad=48.72 as=49.88 pd=360.4 ps=368.9 ; 100 units, line low passes x
xmxbc2_0 sc2_0 osc dc2 vring sky130_fd_pr__pfet_01v8 w=42 l=0.15 nf=11 ad=6.644 as=6.644 pd=49.3 ps=49.3 ; an eighth of mxa, small gate load on x
xmxcc2_0 sc2_0 dc2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum and long, only resets s in idle
xmxac2_1 sc2_1 dc2 r1 vring sky130_fd_pr__pfet_01v8 w=336 l=0.15 nf=84 ad=48.72 as=49.88 pd=360.4 ps=368.9 ; 100 units, line low passes x
xmxbc2_1 sc2_1 r1 dc2 vring sky130_fd_pr__pfet_01v8 w=42 l=0.15 nf=11 ad=6.644 as=6.644 pd=49.3 ps=49.3 ; an eighth of mxa, small gate load on x
xmxcc2_1 sc2_1 dc2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum and long, only resets s in idle
xmxac2_2 sc2_2 dc2 r2 vring sky130_fd_pr__pfet_01v8 w=336 l=0.15 nf=84 ad=48.72 as=49.88 pd=360.4 ps=368.9 ; 100 units, line low passes x
xmxbc2_2 sc2_2 r2 dc2 vring sky130_fd_pr__pfet_01v8 w=42 l=0.15 nf=11 ad=6.644 as=6.644 pd=49.3 ps=49.3 ; an eighth of mxa, small gate load on x
xmxcc2_2 sc2_2 dc2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum and long, only resets s in idle
xmxac3_0 sc3_0 dc3 osc vring sky130_fd_pr__pfet_01v8 w=672 l=0.15 nf=168 ad=97.44 as=98.6 pd=720.7 ps=729.3 ; 200 units, line low passes x
xmxbc3_0 sc3_0 osc dc3 vring sky130_fd_pr__pfet_01v8 w=84 l=0.15 nf=21 ad=12.76 as=12.76 pd=94.38 ps=94.38 ; an eighth of mxa, small gate load on x
xmxcc3_0 sc3_0 dc3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum and long, only resets s in idle
xmxac3_1 sc3_1 dc3 r1 vring sky130_fd_pr__pfet_01v8 w=672 l=0.15 nf=168 ad=97.44 as=98.6 pd=720.7 ps=729.3 ; 200 units, line low passes x
xmxbc3_1 sc3_1 r1 dc3 vring sky130_fd_pr__pfet_01v8 w=84 l=0.15 nf=21 ad=12.76 as=12.76 pd=94.38 ps=94.38 ; an eighth of mxa, small gate load on x
xmxcc3_1 sc3_1 dc3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum and long, only resets s in idle
xmxac3_2 sc3_2 dc3 r2 vring sky130_fd_pr__pfet_01v8 w=672 l=0.15 nf=168 ad=97.44 as=98.6 pd=720.7 ps=729.3 ; 200 units, line low passes x
xmxbc3_2 sc3_2 r2 dc3 vring sky130_fd_pr__pfet_01v8 w=84 l=0.15 nf=21 ad=12.76 as=12.76 pd=94.38 ps=94.38 ; an eighth of mxa, small gate load on x
xmxcc3_2 sc3_2 dc3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum and long, only resets s in idle
xmxaf0_0 sf0_0 df0 osc vring sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 ; 1 unit, line low passes x
xmxbf0_0 sf0_0 osc df0 vring sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; an eighth of mxa, small gate load on x
xmxcf0_0 sf0_0 df0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum and long, only resets s in idle
xmxaf1_1 sf1_1 df1 r1 vring sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 ; 1 unit, line low passes x
xmxbf1_1 sf1_1 r1 df1 vring sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; an eighth of mxa, small gate load on x
xmxcf1_1 sf1_1 df1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum and long, only resets s in idle
xmxaf1_2 sf1_2 df1 r2 vring sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 ; 1 unit, line low passes x
xmxbf1_2 sf1_2 r2 df1 vring sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; an eighth of mxa, small gate load on x
xmxcf1_2 sf1_2 df1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum and long, only resets s in idle
xmxaf2_0 sf2_0 df2 osc vring sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 nf=2 ad=0.9744 as=1.949 pd=7.3 ps=14.6 ; 2 units, line low passes x
xmxbf2_0 sf2_0 osc df2 vring sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; an eighth of mxa, small gate load on x
xmxcf2_0 sf2_0 df2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum and long, only resets s in idle
xmxaf2_1 sf2_1 df2 r1 vring sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 ; 1 unit, line low passes x
xmxbf2_1 sf2_1 r1 df2 vring sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; an eighth of mxa, small gate load on x
xmxcf2_1 sf2_1 df2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum and long, only resets s in idle
xmxaf2_2 sf2_2 df2 r2 vring sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 ; 1 unit, line low passes x
xmxbf2_2 sf2_2 r2 df2 vring sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; an eighth of mxa, small gate load on x
xmxcf2_2 sf2_2 df2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum and long, only resets s in idle
xmxaf3_0 sf3_0 df3 osc vring sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 nf=2 ad=0.9744 as=1.949 pd=7.3 ps=14.6 ; 2 units, line low passes x
xmxbf3_0 sf3_0 osc df3 vring sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; an eighth of mxa, small gate load on x
xmxcf3_0 sf3_0 df3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum and long, only resets s in idle
xmxaf3_1 sf3_1 df3 r1 vring sky130_fd_pr__pfet_01v8 w=10.08 l=0.15 nf=3 ad=1.949 as=1.949 pd=14.6 ps=14.6 ; 3 units, line low passes x
xmxbf3_1 sf3_1 r1 df3 vring sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; an eighth of mxa, small gate load on x
xmxcf3_1 sf3_1 df3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum and long, only resets s in idle
xmxaf3_2 sf3_2 df3 r2 vring sky130_fd_pr__pfet_01v8 w=10.08 l=0.15 nf=3 ad=1.949 as=1.949 pd=14.6 ps=14.6 ; 3 units, line low passes x
xmxbf3_2 sf3_2 r2 df3 vring sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; an eighth of mxa, small gate load on x
xmxcf3_2 sf3_2 df3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum and long, only resets s in idle
xmxaf4_0 sf4_0 df4 osc vring sky130_fd_pr__pfet_01v8 w=20.16 l=0.15 nf=6 ad=2.923 as=3.898 pd=21.9 ps=29.2 ; 6 units, line low passes x
xmxbf4_0 sf4_0 osc df4 vring sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 ; an eighth of mxa, small gate load on x
xmxcf4_0 sf4_0 df4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum and long, only resets s in idle
xmxaf4_1 sf4_1 df4 r1 vring sky130_fd_pr__pfet_01v8 w=16.8 l=0.15 nf=5 ad=2.923 as=2.923 pd=21.9 ps=21.9 ; 5 units, line low passes x
xmxbf4_1 sf4_1 r1 df4 vring sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78 ; an eighth of mxa, small gate load on x
xmxcf4_1 sf4_1 df4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum and long, only resets s in idle
xmxaf4_2 sf4_2 df4 r2 vring sky130_fd_pr__pfet_01v8 w=16.8 l=0.15 nf=5 ad=2.923 as=2.923 pd=21.9 ps=21.9 ; 5 units, line low passes x
xmxbf4_2 sf4_2 r2 df4 vring sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78 ; an eighth of mxa, small gate load on x
xmxcf4_2 sf4_2 df4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum and long, only resets s in idle
xmxaf5_0 sf5_0 df5 osc vring sky130_fd_pr__pfet_01v8 w=33.6 l=0.15 nf=9 ad=5.413 as=5.413 pd=40.23 ps=40.23 ; 10 units, line low passes x
xmxbf5_0 sf5_0 osc df5 vring sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 nf=2 ad=0.609 as=1.218 pd=4.78 ps=9.56 ; an eighth of mxa, small gate load on x
xmxcf5_0 sf5_0 df5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum and long, only resets s in idle
xmxaf5_1 sf5_1 df5 r1 vring sky130_fd_pr__pfet_01v8 w=36.96 l=0.15 nf=10 ad=5.359 as=6.431 pd=39.86 ps=47.83 ; 11 units, line low passes x
xmxbf5_1 sf5_1 r1 df5 vring sky130_fd_pr__pfet_01v8 w=4.62 l=0.15 nf=2 ad=0.6699 as=1.34 pd=5.2 ps=10.4 ; an eighth of mxa, small gate load on x
xmxcf5_1 sf5_1 df5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum and long, only resets s in idle
xmxaf5_2 sf5_2 df5 r2 vring sky130_fd_pr__pfet_01v8 w=36.96 l=0.15 nf=10 ad=5.359 as=6.431 pd=39.86 ps=47.83 ; 11 units, line low passes x
xmxbf5_2 sf5_2 r2 df5 vring sky130_fd_pr__pfet_01v8 w=4.62 l=0.15 nf=2 ad=0.6699 as=1.34 pd=5.2 ps=10.4 ; an eighth of mxa, small gate load on x
xmxcf5_2 sf5_2 df5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum and long, only resets s in idle
xmxaf6_0 sf6_0 df6 osc vring sky130_fd_pr__pfet_01v8 w=73.92 l=0.15 nf=19 ad=11.28 as=11.28 pd=83.61 ps=83.61 ; 22 units, line low passes x
xmxbf6_0 sf6_0 osc df6 vring sky130_fd_pr__pfet_01v8 w=9.24 l=0.15 nf=3 ad=1.786 as=1.786 pd=13.48 ps=13.48 ; an eighth of mxa, small gate load on x
xmxcf6_0 sf6_0 df6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum and long, only resets s in idle
xmxaf6_1 sf6_1 df6 r1 vring sky130_fd_pr__pfet_01v8 w=70.56 l=0.15 nf=18 ad=10.23 as=11.37 pd=75.78 ps=84.2 ; 21 units, line low passes x
xmxbf6_1 sf6_1 r1 df6 vring sky130_fd_pr__pfet_01v8 w=8.82 l=0.15 nf=3 ad=1.705 as=1.705 pd=12.92 ps=12.92 ; an eighth of mxa, small gate load on x
xmxcf6_1 sf6_1 df6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum and long, only resets s in idle
xmxaf6_2 sf6_2 df6 r2 vring sky130_fd_pr__pfet_01v8 w=70.56 l=0.15 nf=18 ad=10.23 as=11.37 pd=75.78 ps=84.2 ; 21 units, line low passes x
xmxbf6_2 sf6_2 r2 df6 vring sky130_fd_pr__pfet_01v8 w=8.82 l=0.15 nf=3 ad=1.705 as=1.705 pd=12.92 ps=12.92 ; an eighth of mxa, small gate load on x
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
