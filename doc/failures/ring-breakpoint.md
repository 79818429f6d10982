# Ring band sweep stopped at a source breakpoint

## What failed

The first band sweep stepped the four band bits and the control voltage with pwl sources, one step every 0.7 ns, in a single 22 ns transient with a 2 ps largest step. ngspice stopped at 15.585 ns with "Timestep too small ... trouble with node ven#branch", exactly at the corner of a pwl source where two band bits change. Moving the corners off the picosecond grid and offsetting each bit by a fraction of a picosecond did not help. With 0.69 ns segments the same stop came at 19.505 ns, again on a pwl corner.

## Cause

The stop always fell on a source breakpoint, where ngspice cuts the step and restarts the integration. It was not traced further.

## Fix

The ring bench and the sweep decks step the band bits, the control voltage and en with B sources whose steps are tanh edges of 6 to 8 ps, which set no breakpoint. Every step still reaches the ring through a 1 kOhm source (50 Ohm with the 0.5 pF filter capacitor on ctrl), so the edges are real. The 32-point sweeps have run to their end at every corner since.
