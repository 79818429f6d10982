# Duty detector under mismatch

## What failed

With MISMATCH=1 at tt (seeds 1 to 20, 12 mV sigma) the dutydet bench misses two of its rows, which it meets without mismatch at tt, ss and ff:

- residual_mv is 4.625 mV against 3.5 mV. The mean of the trip levels in the two chop states lies up to 4.6 mV from half supply, and seed 3 trips 4.62 mV below half supply in both chop states, so its error does not change sign with the chopper at all.
- window_wrong is 2. With ctrl 20 mV from a window end, two of the 160 window decisions are wrong.

The largest offset, half the difference of the two trips, is 13.1 mV (seed 20), inside the 18 mV row.

## Cause

Not found yet. An error that keeps its sign in both chop states lies ahead of the chopper or in the chopper's own switches, whose charge injection and kickback into the 200 fF input sections differ with their thresholds; the phase tree and the input selects carry no DC current. The window path has no chopped figure of its own, and its offset adds to the comparator's, so 20 mV is less than its three-sigma reach.

## Fix

None yet. The next step is to run seed 3 with the offsets of one device group at a time set to zero, to find the group that carries the residual. The duty bench takes its decisions from the same detector on transistors, so whatever the residual is, it is inside the trimmed duty that bench prints.
