Loop: cold start of every mode ends in range_fail at tt
=======================================================

The loop bench takes mode 8's codes and gains from the controller reference's cold start on the model fitted in the same run. Its first run at tt cold-started all nine modes, as a part does, and the session stopped in mode 1 (450 MHz) with range_fail set, after mode 0 had been stored with cal_fail. The bench then fell back to the tuning search.

Cause. The fitted band table at tt leaves 450 MHz between two headers. Header 1 reaches it only near coarse code 2, and header 2 only with every coarse line loaded (code 15 gives about 485 MHz at fine 0). The band search rejects both because each leaves fewer than BAND_MARGIN (3) coarse codes of room, and BAND_TRIES is spent moving between them.

Fix. The bench writes the other eight entries valid through the register port before the cold start, so the reference calibrates mode 8 alone with its own band search, fine search, step counts and gain calibration. At tt that gives hdr 3, coarse 8, fine 49, Kp 226 and Ki 253. The band table's gap at 450 MHz is a ring and controller matter and stays open, since a part must calibrate all nine modes.
