Transistor loop at ff in header 2
=================================

With the cascoded bias the whole band table at ff runs faster than before, so the band search stores mode 8 (800 MHz) as low as header 2 (coarse 2, fine 60). In the loop bench's transistor run started in lock at ff (the `signoff run` of `bash .ci/run` on a clean clone of commit 76483f2, schematic), the error starts at -130 ps and rises by about 30 ps a REF cycle for ten cycles, peaks near +240 ps, and has fallen back only to 82 ps after 60 cycles, while the fine code moves from 60 to 58. The transistor ring therefore runs about 0.15% faster than the model's fit at the stored code, and the calibrated gains at this header (kp code 145, about half of tt's) pull that in over more cycles than the run holds. The bench reads locked = 0, no static phase error, and a model error of 129%.

The fit's own check at (2, 7, 95) agrees with its band runs within 0.001%, so the offset lies between those runs and the loop deck. A similar offset of 0.13% at ss was once the analog top's wiring, which the block benches now carry (loop-ss-code-offset.rst). The cause here has not been isolated, and the row is open (signoff/pending, lock).
