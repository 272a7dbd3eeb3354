Synchronous clear built as a set
================================

The first clear in the chain's flip-flops pulled the input node x low while rs was high, as a clocked NOR of d and rs. In a true single-phase clock flip-flop a low x leaves y precharged and drives q high, so that stage set the five stages that can take the feedback instead of clearing them. The divider still counted right after the release, but the first div edge came 7.5 cycles after rst fell for N = 16, against about 15.5 (div bench at tt, schematic). The input stage is now a clocked NAND of d and rsn, which holds x high in reset, and the latency reads 15.50 cycles at tt on the same bench.
