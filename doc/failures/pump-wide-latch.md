# Wide flag dropped after the set pulse

The first wide latch in the detector was made set-dominant by feeding the set input into both NAND gates. When a 150 ps UP pulse set the latch, wide rose and fell again about 25 ps later (pump_pfd.sp, tt, schematic). The set input forced both latch nodes high, so on its release both gates saw ones and the latch fell back. The clear pulse is now gated by the set signal in a separate NAND and the latch is an ordinary NAND pair, so wide stays high until the next falling reference edge.
