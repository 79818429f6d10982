# Duty detector under mismatch

## What failed

At commit bad8e6e, with MISMATCH=1 at tt (seeds 1 to 20, 12 mV sigma), the dutydet bench missed two of its rows, which it met without mismatch at tt, ss and ff:

- residual_mv is 4.625 mV against 3.5 mV. The mean of the trip levels in the two chop states lies up to 4.6 mV from half supply, and seed 3 trips 4.62 mV below half supply in both chop states, so its error does not change sign with the chopper at all.
- window_wrong is 2. With ctrl 20 mV from a window end, two of the 160 window decisions are wrong.

The largest offset, half the difference of the two trips, is 13.1 mV (seed 20), inside the 18 mV row.

## Cause

Not shown seed by seed. A later finding fits it: the decision latch loaded xp and xm unequally according to its previous state, which moved the trip by about 3 mV the same way in both chop states at tt without offsets (failure note "Duty comparator remembers its previous decision"). In the bench each setting starts from an operating point, where the latch's state is whatever the solver finds, so this error keeps its sign in both chop states and changes from seed to seed. The window path then went through the same comparator with no chopped figure of its own, and its offset added to the comparator's.

## Fix

The latch now sits behind inverters, and the window ends have comparators of their own (failure note "Window comparison at the new low end"). The mismatch case at tt at commit 97a7884 met every detector row: residual_mv = 2.375, window_wrong = 0, offset_mv = 14.875 (seed 10), wrong_decisions = 0 (doc/runs/dutydet.txt). The netlist's device list changed, so each seed draws different offsets than before and the two runs cannot be compared seed by seed. The seed 3 run with one device group at a time set to zero was not made. The mismatch case has not run at ss and ff.
