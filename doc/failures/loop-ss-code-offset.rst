Loop: the step run at ss ends before it settles
===============================================

After the model's fine fit was mended (model-fine-carry.rst), the loop bench at ss stored mode 8 at hdr 3, coarse 7, fine 62 with Kp 279 and Ki 313. On transistors the run of 60 REF cycles started in lock at -212 ps did not pass the correction check. The error rose at about 26 ps a cycle to +195 ps, and the integral path then brought it down to about +90 ps by the end of the run. The mean of \|error\| over the last 20 cycles was 109 ps, against the 106 ps that half the first error allows, so locked read 0 and no static phase error was printed.

Two causes were found, one after the other.

Wiring left out of the block benches. The analog top places 2 fF of wiring on osc, 3 fF on vbp and clk_fb and 4 fF on div, and the loop deck instantiates that top. The oscillator benches that the model is fitted on loaded the ring without them. At ss, 125 C and hdr 3, coarse 7, fine 62 a single oscillator deck read 799.57 MHz as the benches had it and 798.56 MHz with the top's wiring, 0.126% slower, which is the offset that the loop deck showed. Every oscillator bench now takes the wiring from the analog top's netlist (tuning.wiring), so the model is fitted on the ring as the loop runs it.

False frequency error in the pull-in. With the wiring in, the model stored fine 60 and the loop deck ran 8 ps a cycle slow there, a fifth of an LSB. The first two unsaturated codes read +5 and +6, so the pull-in took a slope of one LSB a cycle, about 0.18%, and loaded the integral 2 codes high. The error then ran through zero to +195 ps and the integral path took the rest of the run to return, as before. The model's TDC happened to read +6 twice at the same point and made no such correction, so the model agreement read 105%. A difference of one code is the TDC's quantisation, so the controller (RTL and reference alike) now takes the frequency error only from two codes or more, and leaves a smaller drift to the PI filter.

The time step was checked on the way. The oscillator decks' step (1.78e-11 s at ss) reads 0.02% slower than half of it, and twice that step reads 0.07% slower, so the loop deck's 25 ps step accounts for a few hundredths of a percent at most.
