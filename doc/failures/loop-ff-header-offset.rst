Transistor loop at ff in header 2
=================================

With the cascoded bias the whole band table at ff runs faster than before, so the band search stores mode 8 (800 MHz) as low as header 2. In the loop bench's transistor run started in lock at ff (the `signoff run` of `bash .ci/run` on a clean clone of commit 76483f2, schematic), the error started at -130 ps, rose by about 30 ps a REF cycle for ten cycles, peaked near +240 ps, and had fallen back only to 82 ps after 60 cycles, while the fine code moved from 60 to 58. That bench read locked = 0 and a model error of 129%. Later runs lock, but the model error stayed near 102% and the static phase error read 54.7 ps (the .ci/run of commit 9b92954, mode 8 stored at (2, 2, 59)).

Cause
-----

The loop was pulling in an offset between the fit and the transistor deck, not showing its own dynamics. Read cycle by cycle, the transistor ring ran 0.089% (887 ppm) slower than the model at the stored code, constant within 25 ppm over the run. An earlier version of this note gave the sign wrongly, as 0.15% fast.

Two parts of the offset were found, as the design review gives them (Review of the reworked oscillator, V2). The fit weighed every fine line at coarse 7 alone. At coarse 2, 59 fine codes add 80.06 ps of period against 79.04 ps at coarse 7, so the separable fit was 806 ppm fast at (2, 2, 59). Its check code, (4, 7, 95) in the model bench and coarse 7, fine 95 in the loop bench, lay on the same row and read within 0.001%, so it could not see the coarse-by-fine term. The loop deck also ran at a time step of 25 ps against the 15 ps of the fit's decks of header 2, which moved the ring by a further 155 ppm. With the offset taken out of the model, the same run reads a model error of 15.5%.

Fix
---

The fit scales the fine bank's period with the coarse code, from fine 127 at coarse 0 and 15 beside the fine row at coarse 7 (Sampled loop model, Plant). The check code is mode 8's stored code, moved off every row of the fit where it lies on one, and is measured in a deck of its own after the fit. The loop deck runs at the time step of the fit's decks of mode 8's header, and starts with vring at its mean over the rail run, which holds the stored codes. The loop bench also prints deck_error_pct, the fit's error at the stored code against the loop deck itself.

In `signoff sim signoff/larvet.toml loop --corner ff` on commit edc5402 (schematic, the ring of the release), the cold start stored mode 8 at (2, 2, 58). The fit read -0.0017% against a deck of that code alone and -0.0027% against the loop deck held there, and model_error_pct fell from 102% to 19.1%. The error of the transistor run settled near -46 ps over its last 20 cycles, but the means of cycles 8 to 27 and 28 to 47 still differed by 2.2 LSB, so no static phase error was given. The step run is therefore lengthened where the model's run from the same step needs it (Closing the loop, Calibrated start). The bench took 1510 CPU-s, 891 of them in the step run at 15 ps.
