Loop: a phase kick at the fine bank's middle carry
==================================================

At tt the loop bench stores mode 8 at hdr 3, coarse 7, fine 63, and in lock the transistor loop dithers between fine 63 and 64. Going from 63 to 64 or back switches all seven fine lines at once. In the run of 60 REF cycles started in lock (loop bench, tt, commit 0d76f04) the phase error moved by +32, +35 and +10 ps in the cycles after three such changes, where the code's own step accounts for +1 or +17 ps. A change between fine 62 and 63, which switches one line, moved the phase by its step alone. The extra delay comes with the switching of the lines, in either direction, and is about 10 to 30 ps a change.

The sampled model has no such kick, so its response settles near zero while the transistors' sits some 50 ps higher for a few cycles at a time. The model agreement at tt therefore reads 42%, against 14% at ss, where the loop dithers between fine 60 and 61 and only one line switches.

Open. The kick can be taken into the model as a delay for each switched line, measured on transistors, or made smaller in the circuit by slower line edges or by less coupling from a line to the ring node in the XOR cell. Neither is done yet.
