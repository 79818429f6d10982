# Ring drift and band step fill the control window

## What failed

The ring bench's window use is 102.14 % at tt, 95.73 % at ss and 93.84 % at ff against 80 %, and the largest slope inside the window at ff is 145.55 MHz/V against 130 (doc/runs/ring-window-before.txt). At tt the band in use at 4.0 GHz (band 10) steps by 5.48 % to band 11 and drifts by 1469 ppm/C, so half a step and 20 C of drift take 5.7 % of frequency against a half span of 5.6 %. This is the relock miss at tt seen from the ring.

## Cause

The drift belongs to the stage devices. The stage pull-ups and the latches sit on the rails, so the tail starves only the falling edge and sets a small share of the delay. Every change of the tail (tail resistor from 1.4 to 8 kOhm, sinks on the tail whose current rises with temperature, diode-connected sinks) left the drift at tt between -1284 and -1519 ppm/C, and removing the fixed or the band varactors did not move it either (doc/runs/ring-drift-design.txt). The span over the window can only grow with the gain, and kv_n_window caps the gain at 130 MHz/V at ff. The ff tuning curve is about 1.15 times as steep as the tt curve in relative terms, and every tail tried keeps its slope at 0.48 V a quarter to a third under its peak. With the drift as it is, the span that window_use needs at tt and ff puts the peak slope at ff near 165 MHz/V. A finer band step does not close the gap alone, because the range rows leave only 4 % (fmax at ss) and 6 % (fmin at ff) of range to trim.

## Fix

Both edges of every stage now run on currents, as the design deck over -40, 25 and 125 C chose (ring drift design record, `doc/runs/ring-drift-choice.txt`). The headers are pmos mirrors of a diode that carries the current of ntemp, an nmos whose gate sits on a diode stack at about 0.37 V, below its zero-temperature point near 0.45 V, so its current rises as the stage devices lose drive, beside a long floor device whose current falls with temperature. The tail keeps the control current and sets the falling edges, with its resistor replaced by a 3-fin nmos so that the passive spread no longer moves the gain. Feeding the whole stage current through the headers held the drift as well but made the gain at ff 2.1 to 2.5 times the gain at ss (failure note "Ring fed from its headers alone"). A tuning element whose gain holds to the window ends, the other choice, leaves the drift at -1300 to -1700 ppm/C, which no gain under 130 MHz/V can cover. The smaller drift let the varactors shrink (band bits 2, 4, 8 and 16 fins, fixed 1 fin), so the bands step by 3.7 to 5.9 %.

The ring bench gives window use 63.99 % at tt, 67.91 % at ss and 57.64 % at ff, with drifts of -461, -417 and -414 ppm/C, and meets every ring row at tt, ss, ff and at the crossings ff_hot_low, ff_slow_rc and ss_fast_rc (commit e2ffcc9, `doc/runs/ring-window-current-fed.txt`). At ss_cold (slow models, 0.665 V, -40 C) window use is 97.61 % with +713 ppm/C, because ntemp's current falls away at the slow process and -40 C, and in the design deck a floor strong enough to hold it there pushed tt and ff over 80 %.
