Default gains off the rebuilt ring
==================================

On the model fitted to the rebuilt ring at tt, three of the nine modes stored at -40 C came out of calibration with cal_fail and the default gains, although their ramps had run cleanly. Mode 2, for example, summed 79 and 75 updates over its eight ramps each way, which is G/Δ = 0.73 and gives Kp = 197 and Ki = 220. The fourfold check passed Kp against its nominal 338 but rejected Ki against 446, because 2 · 220 is below 446.

Two faults added up. The nominal pair did not belong to one gain, since Kp = 338 suits G/Δ = 0.42 and Ki = 446 suits G/Δ = 0.36 at β = α²/8, so the window for Ki sat 15% below the one for Kp. Both also dated from the first ring, whose fine step was smaller. The unit XOR cell gives G/Δ of 0.56 to 0.73 at tt from -40 to 125 C.

DEFAULT_KP and DEFAULT_KI are now 239 and 268, the gains of α = 0.14 and β = α²/8 at G/Δ = 0.6, so the fourfold window accepts G/Δ from 0.3 to 1.2 for both. The cocotb case calibration_keeps_a_large_fine_step calibrates one mode at G/Δ = 0.8 and checks that it keeps its own gains.
