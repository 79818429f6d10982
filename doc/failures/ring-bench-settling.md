# Ring bench read unsettled periods after a band step

## What failed

The first ring bench at tt printed 82.2 MHz/V for the high end of the 3.0 GHz band, where a run with longer segments had given 97.7 MHz/V for the same ring. At ff one high-end figure came out at 131.8 MHz/V.

## Cause

The slope run moves between the bands in use, which can change three band bits at once. Each band step kicks the phases through the varactors, and the ring needed up to 0.45 ns to space them evenly again. The bench measured 0.28 ns after such a step, so the merged edges of the eight phases still carried the disturbance.

## Fix

The bench now waits 0.12 ns after every step, plus 0.05 ns for each bit up to the highest one changed and 0.1 ns for each further bit, plus 0.12 ns for a control step above 50 mV. A three-bit change that includes the top bit waits 0.52 ns. The 0.1 % settling was read from the interval between successive phase edges in the slope run at tt.
