* larvet time-to-digital converter

.subckt larvet_tdc_stage vdd vss a y
xmn y a vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 nf=4 ad=0.696 as=1.044 pd=5.96 ps=8.94 ; wide, so that the flops are a small share of the tap load
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=13 l=0.15 nf=4 ad=1.885 as=2.827 pd=14.16 ps=21.24 ; equal rise and fall steps
.ends larvet_tdc_stage

.subckt larvet_tdc_flop vdd vss d clock_b clock_d s sb

* master, open while clock_b is high
xmt1 m clock_b d vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice minimum, because a minimum nfet's threshold spreads by about 55 mV
xmt2 m clock_d d vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; closes last on a rising tap, so this width balances odd codes against even ones
xmi1 mb m vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; threshold spread about a third of a minimum device's
xmi2 mb m vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 ; trip point near mid-supply

* master feedback, closed while clock_d is high
* the loop closes through a pass gate from a driven node, because a clocked keeper's inner node held the
* last decision and shared it onto m at the next sample
xmr1 mr mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weaker than the input pass gate
xmr2 mr mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmf1 m clock_d mr vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmf2 m clock_b mr vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* slave input, so that the slave's last level is not shared onto mb while the master decides
xmx1 mx mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmx2 mx mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* slave, open while clock_d is high
xmt3 sb clock_d mx vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmt4 sb clock_b mx vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmi3 s sb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmi4 s sb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmg1 sf s vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmg2 sb clock_d sf vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmg3 sb clock_b sg vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmg4 sg s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

cw_m m vss 0.5f ; estimated wire
cw_mb mb vss 1f ; estimated wire
cw_mr mr vss 0.5f ; estimated wire
cw_mx mx vss 0.5f ; estimated wire
cw_s s vss 1f ; estimated wire
cw_sb sb vss 1f ; estimated wire
cw_sf sf vss 0.3f ; estimated wire
cw_sg sg vss 0.3f ; estimated wire
.ends larvet_tdc_flop

.subckt larvet_tdc vdd vss start stop q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15

* input buffers
xmsn start_b start vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; a light load on the divider and the reference
xmsp start_b start vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xmrn stop_b stop vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmrp stop_b stop vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62

* start fan-out, a copy of the clock driver and its load
xmdn1 head_mid start_b vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmdp1 head_mid start_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xmdn2 head head_mid vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; fan-out of three
xmdp2 head head_mid vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmln vss head vss vss sky130_fd_pr__nfet_01v8 w=26.16 l=0.15 nf=8 ad=3.793 as=4.741 pd=28.48 ps=35.6 ; sixteen flops' clock_b gates and the clock_d inverter
xmlp vdd head vdd vdd sky130_fd_pr__pfet_01v8 w=25.44 l=0.15 nf=8 ad=3.689 as=4.611 pd=27.76 ps=34.7

* delay line
* the shaping stage only shapes the edge, so that tap0 sees the same input slope as every other tap
xll vdd vss head shaped larvet_tdc_stage
xl0 vdd vss shaped tap0 larvet_tdc_stage
xl1 vdd vss tap0 tap1 larvet_tdc_stage
xl2 vdd vss tap1 tap2 larvet_tdc_stage
xl3 vdd vss tap2 tap3 larvet_tdc_stage
xl4 vdd vss tap3 tap4 larvet_tdc_stage
xl5 vdd vss tap4 tap5 larvet_tdc_stage
xl6 vdd vss tap5 tap6 larvet_tdc_stage
xl7 vdd vss tap6 tap7 larvet_tdc_stage
xl8 vdd vss tap7 tap8 larvet_tdc_stage
xl9 vdd vss tap8 tap9 larvet_tdc_stage
xl10 vdd vss tap9 tap10 larvet_tdc_stage
xl11 vdd vss tap10 tap11 larvet_tdc_stage
xl12 vdd vss tap11 tap12 larvet_tdc_stage
xl13 vdd vss tap12 tap13 larvet_tdc_stage
xl14 vdd vss tap13 tap14 larvet_tdc_stage
xl15 vdd vss tap14 tap15 larvet_tdc_stage
xl16 vdd vss tap15 line_end larvet_tdc_stage
xmenl vss shaped vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; a flop input, as on a tap
xmepl vdd shaped vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* flops, inverted on the even taps, which fall as start rises
xf0 vdd vss tap0 clock_b clock_d q0 slave0 larvet_tdc_flop
xf1 vdd vss tap1 clock_b clock_d slave1 q1 larvet_tdc_flop
xf2 vdd vss tap2 clock_b clock_d q2 slave2 larvet_tdc_flop
xf3 vdd vss tap3 clock_b clock_d slave3 q3 larvet_tdc_flop
xf4 vdd vss tap4 clock_b clock_d q4 slave4 larvet_tdc_flop
xf5 vdd vss tap5 clock_b clock_d slave5 q5 larvet_tdc_flop
xf6 vdd vss tap6 clock_b clock_d q6 slave6 larvet_tdc_flop
xf7 vdd vss tap7 clock_b clock_d slave7 q7 larvet_tdc_flop
xf8 vdd vss tap8 clock_b clock_d q8 slave8 larvet_tdc_flop
xf9 vdd vss tap9 clock_b clock_d slave9 q9 larvet_tdc_flop
xf10 vdd vss tap10 clock_b clock_d q10 slave10 larvet_tdc_flop
xf11 vdd vss tap11 clock_b clock_d slave11 q11 larvet_tdc_flop
xf12 vdd vss tap12 clock_b clock_d q12 slave12 larvet_tdc_flop
xf13 vdd vss tap13 clock_b clock_d slave13 q13 larvet_tdc_flop
xf14 vdd vss tap14 clock_b clock_d q14 slave14 larvet_tdc_flop
xf15 vdd vss tap15 clock_b clock_d slave15 q15 larvet_tdc_flop

* replica of the shaping stage and ten line stages
xr0 vdd vss stop_b replica0 larvet_tdc_stage
xr1 vdd vss replica0 replica1 larvet_tdc_stage
xr2 vdd vss replica1 replica2 larvet_tdc_stage
xr3 vdd vss replica2 replica3 larvet_tdc_stage
xr4 vdd vss replica3 replica4 larvet_tdc_stage
xr5 vdd vss replica4 replica5 larvet_tdc_stage
xr6 vdd vss replica5 replica6 larvet_tdc_stage
xr7 vdd vss replica6 replica7 larvet_tdc_stage
xr8 vdd vss replica7 replica8 larvet_tdc_stage
xr9 vdd vss replica8 replica9 larvet_tdc_stage
xr10 vdd vss replica9 replica10 larvet_tdc_stage
xmen0 vss replica0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmep0 vdd replica0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmen1 vss replica1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmep1 vdd replica1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmen2 vss replica2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmep2 vdd replica2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmen3 vss replica3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmep3 vdd replica3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmen4 vss replica4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmep4 vdd replica4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmen5 vss replica5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmep5 vdd replica5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmen6 vss replica6 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmep6 vdd replica6 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmen7 vss replica7 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmep7 vdd replica7 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmen8 vss replica8 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmep8 vdd replica8 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmen9 vss replica9 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmep9 vdd replica9 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmen10 vss replica10 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmep10 vdd replica10 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* half stage
* the replica runs two stages beyond the eight and a half that reach the middle code, because
* the start side has no copy of the clock_d inverter or of the time the pass gates take to close
xmhn half replica10 vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78 ; trimmed so that code 8 is centred on zero delay at tt
xmhp half replica10 vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=0.15 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08

* clock driver
xmcn1 clock_mid half vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmcp1 clock_mid half vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xmcn2 clock_b clock_mid vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; sixteen flops
xmcp2 clock_b clock_mid vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmkn clock_d clock_b vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=4 ad=0.87 as=1.305 pd=7.16 ps=10.74 ; closes the pass gate's p side about 45 ps after the n side
xmkp clock_d clock_b vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74

cw_start_b start_b vss 2f ; estimated wire
cw_stop_b stop_b vss 2f ; estimated wire
cw_head_mid head_mid vss 2f ; estimated wire
cw_clock_mid clock_mid vss 2f ; estimated wire
cw_half half vss 2f ; estimated wire
cw_shaped shaped vss 1f ; estimated wire
cw_head head vss 10f ; estimated wire
cw_clock_b clock_b vss 10f ; estimated wire
cw_clock_d clock_d vss 10f ; estimated wire
cw_tap0 tap0 vss 1f ; estimated wire
cw_tap1 tap1 vss 1f ; estimated wire
cw_tap2 tap2 vss 1f ; estimated wire
cw_tap3 tap3 vss 1f ; estimated wire
cw_tap4 tap4 vss 1f ; estimated wire
cw_tap5 tap5 vss 1f ; estimated wire
cw_tap6 tap6 vss 1f ; estimated wire
cw_tap7 tap7 vss 1f ; estimated wire
cw_tap8 tap8 vss 1f ; estimated wire
cw_tap9 tap9 vss 1f ; estimated wire
cw_tap10 tap10 vss 1f ; estimated wire
cw_tap11 tap11 vss 1f ; estimated wire
cw_tap12 tap12 vss 1f ; estimated wire
cw_tap13 tap13 vss 1f ; estimated wire
cw_tap14 tap14 vss 1f ; estimated wire
cw_tap15 tap15 vss 1f ; estimated wire
cw_replica0 replica0 vss 1f ; estimated wire
cw_replica1 replica1 vss 1f ; estimated wire
cw_replica2 replica2 vss 1f ; estimated wire
cw_replica3 replica3 vss 1f ; estimated wire
cw_replica4 replica4 vss 1f ; estimated wire
cw_replica5 replica5 vss 1f ; estimated wire
cw_replica6 replica6 vss 1f ; estimated wire
cw_replica7 replica7 vss 1f ; estimated wire
cw_replica8 replica8 vss 1f ; estimated wire
cw_replica9 replica9 vss 1f ; estimated wire
cw_replica10 replica10 vss 1f ; estimated wire

.ends larvet_tdc
