Time step too small with the steered header
===========================================

After the steered header and the wider bias filter were joined to the rebuilt banks, the power bench's code search stopped at about 5.9 ns of its first code (header 3, coarse 12, fine 64 at tt) with ngspice's "Timestep too small", blamed on a code driver's branch. Either part alone ran: the steered header with the earlier bias filter, and the drain-switched header with the new filter.

The same deck ran with gear integration or with gmin raised from 1e-12 to 1e-11 S, and not with a looser charge tolerance or trtol. The configurations therefore set gmin = 1e-11 beside trap integration. That is 18 pA a junction at 1.8 V, far below the bias branch's microamperes and every other current in the blocks, so no figure moves by it.
