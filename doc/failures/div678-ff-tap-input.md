# div678 chains stopped at ff on the tap input

## What failed

In the CI run of b3ee7e5 (2026-12-22) 10 of the 48 chains of the div678 bench at ff stopped at 5 ps with a time step too small and ran again at 2 ps, which cost 2.5 of the bench's 9.3 CPU minutes. Every stop named the tap buffer's input (tapin) and came 0.2 to 6 ps before a multiple of 0.5 ns, where the tap clock sits at its floor (0.26 mV) and a feedback edge is under way.

## Cause

The stop does not come from the step being too long for the edge. Each stopped chain had 14 rejected points in a row before the stop, the step falling by eight each time from 5 ps to 6e-24 s, so no step, however short, converged from the last accepted point. Newton fails there, and it fails in the same place with the iteration limit raised to 100. The stop moves with anything that moves the time points: with reltol 1e-4, xmu 0.45, 10 fF or 50 fF on tapin, or cwire on the tap node, a different subset of chains stopped, and gear, gmin 1e-15, abstol 1e-10 and vntol 1e-5 or 1e-4 stopped as many or more (trials on the chain decks of that run, ngspice 45, 2026-12-22 and 23, summarised in `doc/runs/div678.txt`). At 4 ps, 9 of the 10 decks ran to their end. Why Newton cannot settle tapin at the clock floor at ff was not traced further.

## Fix

A chain that stops runs again at 4 ps first, a different grid at about the same cost, and then at 2 and 1 ps as before. The chains and the judgement are unchanged.
