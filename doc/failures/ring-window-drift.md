# Ring drift and band step fill the control window

## What failed

The ring bench's window use is 102.14 % at tt, 95.73 % at ss and 93.84 % at ff against 80 %, and the largest slope inside the window at ff is 145.55 MHz/V against 130 (doc/runs/ring-window-before.txt). At tt the band in use at 4.0 GHz (band 10) steps by 5.48 % to band 11 and drifts by 1469 ppm/C, so half a step and 20 C of drift take 5.7 % of frequency against a half span of 5.6 %. This is the relock miss at tt seen from the ring.

## Cause

The drift belongs to the stage devices. The stage pull-ups and the latches sit on the rails, so the tail starves only the falling edge and sets a small share of the delay. Every change of the tail (tail resistor from 1.4 to 8 kOhm, sinks on the tail whose current rises with temperature, diode-connected sinks) left the drift at tt between -1284 and -1519 ppm/C, and removing the fixed or the band varactors did not move it either (doc/runs/ring-drift-design.txt). The span over the window can only grow with the gain, and kv_n_window caps the gain at 130 MHz/V at ff. The ff tuning curve is about 1.15 times as steep as the tt curve in relative terms, and every tail tried keeps its slope at 0.48 V a quarter to a third under its peak. With the drift as it is, the span that window_use needs at tt and ff puts the peak slope at ff near 165 MHz/V. A finer band step does not close the gap alone, because the range rows leave only 4 % (fmax at ss) and 6 % (fmin at ff) of range to trim.

## Fix

None yet. The ring is unchanged, and window_use and kv_n_window at ff stand in the pending list. Closing both needs the drift to fall to about 900 ppm/C at tt, which needs a bias for the pull-ups as well as the tail (both rails starved from a current that rises with temperature), or a tuning element whose gain does not collapse as the tail nears ground. Neither is built.

With the stages gated in standby the tt ring also crosses the gain limit (130.28 MHz/V in band 5 at 0.35 V for N = 12), because the headers and feet slow the ring by about 2 %, so each target falls in a faster band, whose slope is larger (band 5 in place of band 4 for 3.0 GHz). Window use rose to 107.85 % at tt for the same reason (doc/runs/ring-window-gated.txt).
