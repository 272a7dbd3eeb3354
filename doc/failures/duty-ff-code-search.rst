Duty bench found no code at ff under mismatch
=============================================

The duty bench was run once with 20 mismatch samples at ff (`signoff sim signoff/larvet.toml duty --corner ff --samples 20`, schematic), which CI does not do. Eight of the 20 samples reached 800 ± 2 MHz, and the other 12 failed in the code search, not in the buffer. In six of them no band of the chosen header held 800 MHz. In the four of these that were read back, header 3 had been chosen at mid-scale but its slowest band still ran at 829 to 856 MHz, so 800 MHz needs header 2, which the search never tries once it has chosen a header. In the other six, the one retune missed. Five went from 2 to 6 MHz below the target to 3 to 6 MHz above it or the reverse (for example fine 89 read 797.69 MHz and fine 59 read 803.66 MHz, against band ends of 806.8 and 797.1 MHz), and one asked for a fine code below 0. The fine bank's local step at -40 C differed from the band's mean by up to a factor of three.

Both causes lie in the ring and the band search, the fine bank that reverses when cold (range_low and band_overlap at ff) and a header choice that leaves no room (review case S3), and both are open in signoff/pending. The bench keeps its single retune and fails such a sample with the frequencies that it saw. The retune now interpolates between the measured code and the band's end on the target's side, which helps where the step is merely uneven but not where the bank reverses, and a search that finds no band lists the bands it tried.
