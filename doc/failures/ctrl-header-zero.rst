Band search into header 0
=========================

At tt and 125 C the model's cold start stored mode 0 at header 0, coarse 8 and fine 0, and the pull-in then ran out its 500 updates and set cal_fail. Header 0 turns every header segment off, so the ring stands still and the count of 0 in the band window only looked like a band slower than the target. The header search and the neighbouring-header tries both took 0 as a valid header.

The band search now stops at header 1 in both places, in the reference and the RTL. A target that header 1 still runs past sets range_fail, as one beyond header 7 does. The cocotb case range_fail_below_the_lowest_header checks it on a ring twice as fast as nominal.
