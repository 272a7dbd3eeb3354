* larvet bias

.subckt larvet_bias vdd vss en vbp

* enable
xmei enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static
xmep enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* beta multiplier
* the nmos pair runs near 0.15 v of overdrive and the pmos mirror is low-vt, so the loop keeps
* about 0.4 v of headroom at ss, 1.71 v and -40 c, where standard-vt devices at this current do not fit
xmn1 n1 n1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; wide for low overdrive, long for matching
xmn2 p1 n1 ns vss sky130_fd_pr__nfet_01v8 w=32 l=2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 ; four times mn1
xrb ns vss vss sky130_fd_pr__res_high_po_0p35 l=2.6 ; about 27 ua, its positive tc keeps the fixed-code frequency flat
xmp1 p1 p1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.8 l=0.5 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 ; same device and length as the header segments
xmp2 n1 p1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.8 l=0.5 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18

* start-up
xmsu st enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak pull-up, about 1 ua
xmss st n1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; low-vt, so n1 near 0.8 v at ss and -40 c still overrides msu
xmso st enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmst p1 st n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; kicks current into mn1

* disable
xmdp p1 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdf vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; pulls the filtered gate line up fast
xmdn n1 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* header gate filter
* a header change still moves up to 10 fc of gate charge, so the filter is large in capacitance
* and short in time. with the bias diode's own impedance its time constant is 0.22 us (ff, -40 c)
* to 0.30 us (ss, 125 c), a pole still well below the loop's 2 mhz
xrf p1 vbp vss sky130_fd_pr__res_high_po_0p35 l=3 ; about 4 kohm, so the bias diode's own impedance sets most of the time constant
xmcf vdd vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=8 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2 ; about 8 pf; low-vt, because a standard-vt gate is barely inverted at ss and -40 c

* estimated wire
cw_enb enb vss 1f
cw_n1 n1 vss 2f
cw_p1 p1 vss 2f
cw_ns ns vss 1f
cw_st st vss 1f
cw_vbp vbp vss 5f

.ends larvet_bias
