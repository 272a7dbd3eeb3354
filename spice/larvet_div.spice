* larvet programmable divider

* true single-phase clock flip-flop, q = d and qb = not d after the rising edge of ck
.subckt larvet_div_tspc vdd vss ck d q qb

* input stage, follows d while ck is low
* near minimum, because x has the low half of the cycle to settle
xp1 a d vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xp2 x ck a vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xn1 x d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* precharge and evaluate
* the evaluate stack is wider than the output stack, so y falls before qb can dip
xp3 y ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xn2 y x b vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xn3 b ck vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78

* output stage, pmos wider than the stacked nmos for even edges
xp4 qb y vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn4 qb ck c vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xn5 c y vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* static output of minimum size, keeps loads off the dynamic node
xp6 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn6 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* estimated wire
cw_a a vss 0.2f
cw_x x vss 0.5f
cw_y y vss 0.5f
cw_b b vss 0.2f
cw_c c vss 0.2f
cw_qb qb vss 0.5f
cw_q q vss 0.5f

.ends larvet_div_tspc

* the same flip-flop with wider evaluate and output stages, for the feedback flop
.subckt larvet_div_tspcf vdd vss ck d q qb

* input stage, follows d while ck is low
* near minimum, because x has the low half of the cycle to settle
xp1 a d vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xp2 x ck a vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xn1 x d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* precharge and evaluate
xp3 y ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xn2 y x b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn3 b ck vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* output stage, widened with the evaluate stack to cut the clock-to-output delay
xp4 qb y vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xn4 qb ck c vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn5 c y vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* static output, sized for the five taps of the chain and their wire
xp6 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn6 q qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire
cw_a a vss 0.2f
cw_x x vss 0.5f
cw_y y vss 0.5f
cw_b b vss 0.2f
cw_c c vss 0.2f
cw_qb qb vss 0.5f
cw_q q vss 0.5f

.ends larvet_div_tspcf

* the same flip-flop with a synchronous clear, q = d and not rs after the edge, rsn = not rs
.subckt larvet_div_tspcr vdd vss ck d rsn q qb

* input stage, follows d nand rsn while ck is low
* the nmos stack is widened to keep the fall of x as fast as in the plain flip-flop
xp0 a rsn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp1 a d vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xp2 x ck a vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xn1 x d r vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xn0 r rsn vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78

* precharge and evaluate
* the evaluate stack is wider than the output stack, so y falls before qb can dip
xp3 y ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xn2 y x b vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xn3 b ck vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78

* output stage, pmos wider than the stacked nmos for even edges
xp4 qb y vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn4 qb ck c vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xn5 c y vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* static output of minimum size, keeps loads off the dynamic node
xp6 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn6 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* estimated wire
cw_r r vss 0.2f
* estimated wire
cw_a a vss 0.2f
cw_x x vss 0.5f
cw_y y vss 0.5f
cw_b b vss 0.2f
cw_c c vss 0.2f
cw_qb qb vss 0.5f
cw_q q vss 0.5f

.ends larvet_div_tspcr

* transmission-gate select, out = pass ? a : b
.subckt larvet_div_sel vdd vss pass passb a b out
* minimum, the selects are static
xna out pass a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa out passb a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb out passb b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb out pass b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* estimated wire
cw_out out vss 0.5f
.ends larvet_div_sel

* static inverter of minimum size
.subckt larvet_div_inv vdd vss a y
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends larvet_div_inv

.subckt larvet_div vdd vss clk n0 n1 n2 n3 n4 rst div

* clock buffer
* the first inverter is small to keep the load on the output buffer's feedback branch low
* the second drives about 25 um of clock gates at a fanout near five
xpc1 ckb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnc1 ckb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpc2 ck ckb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnc2 ck ckb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* reset synchroniser, two cycles of latency
xs1 vdd vss ck rst s1 s1b larvet_div_tspc
xs2 vdd vss ck s1 rs rsb larvet_div_tspc
xi8 vdd vss rs rsn larvet_div_inv

* length decode
* stage i takes the feedback when the chain starts at or after it (t1: N <= 14, t2: N <= 12, t3: N <= 10, t4: N = 8)
* n3 is not decoded, because n4, n2, n1 and n0 alone tell the nine ratios apart
* minimum nmos and doubled pmos, since the code is static
* t1 = not (n4 or n2 n1 n0)
xp1a t1 n4 e1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp1b e1 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp1c e1 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp1d e1 n0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn1a t1 n4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn1b t1 n2 f1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn1c f1 n1 g1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn1d g1 n0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi1 vdd vss t1 t1b larvet_div_inv

* t2 = not (n4 or n2 (n1 or n0))
xp2a t2 n4 e2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp2b e2 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp2c e2 n1 h2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp2d h2 n0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn2a t2 n4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn2b t2 n2 f2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn2c f2 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn2d f2 n0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi2 vdd vss t2 t2b larvet_div_inv

* t3 = not (n4 or n2 or n1 n0)
xp3a t3 n4 e3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp3b e3 n2 h3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp3c h3 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp3d h3 n0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn3a t3 n4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn3b t3 n2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn3c t3 n1 f3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn3d f3 n0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi3 vdd vss t3 t3b larvet_div_inv

* t4 = not (n4 or n2 or n1 or n0)
xp4a t4 n4 e4 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp4b e4 n2 h4 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp4c h4 n1 k4 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp4d k4 n0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn4a t4 n4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn4b t4 n2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn4c t4 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn4d t4 n0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi4 vdd vss t4 t4b larvet_div_inv

* johnson chain
* the feedback enters at stage 8 - ceil(N/2), and the stages ahead of it run idle
* the stages that can take the feedback are cleared in reset, and the others flush within three cycles
xq0 vdd vss ck fb rsn q0 q0b larvet_div_tspcr
xd1 vdd vss t1 t1b fb q0 d1 larvet_div_sel
xq1 vdd vss ck d1 rsn q1 q1b larvet_div_tspcr
xd2 vdd vss t2 t2b fb q1 d2 larvet_div_sel
xq2 vdd vss ck d2 rsn q2 q2b larvet_div_tspcr
xd3 vdd vss t3 t3b fb q2 d3 larvet_div_sel
xq3 vdd vss ck d3 rsn q3 q3b larvet_div_tspcr
xd4 vdd vss t4 t4b fb q3 d4 larvet_div_sel
xq4 vdd vss ck d4 rsn q4 q4b larvet_div_tspcr
xq5 vdd vss ck q4 q5 q5b larvet_div_tspc
xq6 vdd vss ck q5 q6 q6b larvet_div_tspc

* feedback flop
* it holds the next feedback bit, not (q6 or q5 n0), which equals not (q7 or q6 n0) of an eight-flop
* johnson chain one cycle later; computing it a cycle ahead keeps logic out of the flop-to-tap path
* odd ratios also stop on q5, which drops one state from the cycle
* the two-high pmos stack is widened because its rising edge limits the odd ratios
xpga gd q6 ga vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xpgb ga q5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xpgc ga n0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xnga gd q6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xngb gd q5 gc vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xngc gc n0 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xg vdd vss ck gd fb fbb larvet_div_tspcf

* first-cycle mask
* m is set in reset and clears once q5 has been high, so div stays low until the first fall of q5,
* which comes exactly N cycles after the release of rst
* minimum sizes, off the fast path
xi5 vdd vss q5 q5n larvet_div_inv
xpma ma rs vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpmb mnb m ma vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpmc mnb q5n ma vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnma mnb rs vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnmb mnb m mc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnmc mc q5n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm vdd vss ck mnb mb mq larvet_div_tspc
xi6 vdd vss mb m larvet_div_inv

* output, div = not q5 and not m
* the inverter drives the tdc start buffer, the controller input and their wire
xpoa divb q5n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpob divb mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnoa divb q5n od vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnob od mb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpoc div divb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnoc div divb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire
cw_clk clk vss 1f
cw_ckb ckb vss 1f
cw_ck ck vss 8f
cw_rst rst vss 1f
cw_s1 s1 vss 1f
cw_rs rs vss 1f
cw_rsn rsn vss 2f
cw_e1 e1 vss 0.2f
cw_f1 f1 vss 0.2f
cw_g1 g1 vss 0.2f
cw_t1 t1 vss 1f
cw_t1b t1b vss 1f
cw_e2 e2 vss 0.2f
cw_f2 f2 vss 0.2f
cw_h2 h2 vss 0.2f
cw_t2 t2 vss 1f
cw_t2b t2b vss 1f
cw_e3 e3 vss 0.2f
cw_f3 f3 vss 0.2f
cw_h3 h3 vss 0.2f
cw_t3 t3 vss 1f
cw_t3b t3b vss 1f
cw_e4 e4 vss 0.2f
cw_h4 h4 vss 0.2f
cw_k4 k4 vss 0.2f
cw_t4 t4 vss 1f
cw_t4b t4b vss 1f
cw_n0 n0 vss 2f
cw_n1 n1 vss 1f
cw_n2 n2 vss 1f
cw_n4 n4 vss 1f
cw_fb fb vss 4f
cw_q0 q0 vss 1f
cw_d1 d1 vss 0.5f
cw_q1 q1 vss 1f
cw_d2 d2 vss 0.5f
cw_q2 q2 vss 1f
cw_d3 d3 vss 0.5f
cw_q3 q3 vss 1f
cw_d4 d4 vss 0.5f
cw_q4 q4 vss 1f
cw_q5 q5 vss 1f
cw_q6 q6 vss 2f
cw_ga ga vss 0.2f
cw_gc gc vss 0.2f
cw_gd gd vss 1f
cw_q5n q5n vss 1f
cw_ma ma vss 0.2f
cw_mc mc vss 0.2f
cw_mnb mnb vss 0.5f
cw_mb mb vss 1f
cw_m m vss 1f
cw_divb divb vss 0.5f
cw_od od vss 0.2f
cw_div div vss 1f

.ends larvet_div
