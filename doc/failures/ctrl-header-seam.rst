Header walk stopped at a repeated header
========================================

With four header bits and the band search starting at header 9, the reference's cold start on the fifteen-header plant of the logic bench stored mode 0 and mode 4 at header 8, coarse 15 and fine 127 with range_fail set, where headers 2 and 5 hold them with room. The header walk moved one header a measurement while the count got nearer. Headers 4, 8 and 12 carry the same current as 3, 7 and 11, and on that plant they run 0.3% slower, so on the way down the count at header 7 was farther from a slower target than the count at header 8, and the walk stopped at 8. The two neighbouring-header tries then reached header 6 at most.

The header walk now goes on until the count reaches or passes the target, or the walk reaches header 1 or 15, and keeps the header whose count was nearest. The coarse walk keeps its own rule, because the coarse codes are monotonic. With the change the same cold starts store mode 0 at header 2, coarse 4 and mode 4 at header 5, coarse 12, both without a flag. The cocotb case band_search_crosses_a_falling_seam checks mode 4 against the plant and then locks it.
