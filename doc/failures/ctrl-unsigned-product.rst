Unsigned loop-filter products
=============================

When the PI products were first registered, each was written as ``take ? $signed({1'b0, kp}) * error : '0``. The unsized ``'0`` is unsigned, so the whole conditional became unsigned and error was zero-extended before the multiply. A code of e = −1 then added 31·Ki to the integral instead of −Ki. The cocotb comparison against the reference caught it on the first negative error after the pull-in. The idle value is now ``18'sd0``, so both branches stay signed.
