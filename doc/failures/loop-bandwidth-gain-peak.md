# Bandwidth over 15 MHz at the ring's gain peak

## What failed

At ff the loop's bandwidth reached 16.386 MHz against the 15 MHz limit (model, CI run of 943da96, 2026-12-21). The model bench had given 11.66 MHz at ff while it took the ring's gain at the window ends only.

## Cause

The ring's tuning curve is flattest at the window ends and steepest near 0.35 V. At ff Kv/N is 98 and 102 MHz/V at the ends of the window in the bands in use and 145 MHz/V at the 0.35 V slope. The filter had been sized on the gain at the ends, and a loop that settles near the middle of the window runs at the peak.

## Fix

The zero resistor went from 8.5 to 7.2 kOhm, which lowers Ip·R by 15 % and leaves the pump current, C1 and C2 as they were. The model bench (commit 56b31ee, 2026-12-21) gave 5.879 MHz at ss and 14.201 MHz at ff with a phase margin of at least 56.52 degrees, and relock at ss and ff became slightly faster. At tt it printed 7.502 MHz and 59.77 degrees before its time-out stopped it in the jitter estimate. The spread of 2.43 to 1 over the corners comes from the ring and stays. A flatter tuning curve would give the filter more room.
