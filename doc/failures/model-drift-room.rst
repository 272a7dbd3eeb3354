Drift room of the rebuilt ring
==============================

The rebuilt ring follows the header current, and the bias raises that current strongly with temperature (see ring-hot-low-band.rst). On the model fitted at tt, a fixed code runs 1.17 (header 7) to 1.58 (header 1) times faster at 125 C than at -40 C, while one header spans about 1.5 from coarse 0 to 15. No header can then leave room for the spread on both sides of a stored code, and drift_room_ratio reads 0.04 at tt and 0.13 at ss.

Every model row that crosses temperature fails on it. A mode stored at one extreme runs out of coarse codes before the other, lock_lost fires during the temperature ramp, tracking never completes its 256 ramps (the gain ratio stays at 1), and none of the 432 mode changes settles within 200 ps. A header's whole reach, from coarse 0 at fine 0 to coarse 15 at fine 127, is 1.54 (header 7) to 1.74 (header 1) times its slowest frequency on the tt fit, so even a code at the middle of its header leaves at most about half the room that the spread asks for on either side. The remedy is a bias whose current, and so the ring's frequency at a fixed code, varies far less across temperature, about 1.2 times from -40 to 125 C at every header. It is open.

The band search used to set range_fail for some modes (1 and 5 at tt) whose target lies within three coarse codes of a header's edge in both neighbours, although fine reaches it. It now keeps the header with the most room and sets range_fail only past the bank's reach (loop-cold-start-range.rst).
