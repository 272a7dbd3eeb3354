Loop: cold start of every mode ends in range_fail at tt
=======================================================

The loop bench takes mode 8's codes and gains from the controller reference's cold start on the model fitted in the same run. Its first run at tt cold-started all nine modes, as a part does, and the session stopped in mode 1 (450 MHz) with range_fail set, after mode 0 had been stored with cal_fail. The bench then fell back to the tuning search.

Cause. The fitted band table at tt leaves 450 MHz between two headers. Header 1 reaches it only near coarse code 0, and header 2 only with every coarse line loaded, although fine reaches it in both. The band search rejected both because each left fewer than BAND_MARGIN (3) coarse codes of room, and once BAND_TRIES was spent it set range_fail for a target that the bank could reach.

Fix. The bench writes the other eight entries valid through the register port before the cold start, so the reference calibrates mode 8 alone and a failure in another mode cannot hide it. The controller was mended as well. The band search keeps the header that left the most room of those it tried and goes on to the fine search there. range_fail is set only when that header's coarse search ended at either end of its span and the fine search then ended at either rail, which is a target past the bank's reach. The logic bench's case band_search_keeps_the_roomier_header holds a band table whose headers are 1.6 apart, where the old search set range_fail for modes 0, 4 and 5.
