# Start-up wedged after enable was cleared during the search

## What failed

The restart case of the logic bench clears enable 700 cycles into the band search, starts again at N = 14, clears enable again during the trim and starts at N = 12. With the logic as first written the second start never reached the trim (state 7 not reached within 20000 cycles), and the run ended in band 10 with no lock (Icarus, tt parameters).

## Cause

Clearing enable returned the sequencer to off but left the band search, the feedback counter, the trim and the comparator control where they were. The unfinished search ignored the next start, because it accepts one only when idle, and its late answer then belonged to the wrong ratio.

## Fix

Each of the four parts returns to idle in every cycle outside the sequencer states that use it (search for the band search, search and the closed loop for the counter, window check and trim for the comparator, trim for the trim). The counter also restarts after each band step and in standby, so the lock detector never takes a window counted before the step. The case then locked at N = 12 in band 4 with every trim code within one code of its crossing.
