# div678 bench: chains stopped above a 2 ps step

## What failed

The div678 bench ran its 48 chains at a largest step of 2 ps because at 3 ps some chains stopped with a time step too small, and at ff many chains still stopped at 2 ps and ran again at 1 ps. A single chain at tt (start state 5, divide by 6) stopped at 3 ps at 0.50 ns, and ngspice named the tap buffer's input (tapin).

## Cause

Two nets of the chain had only the drains of their drivers on them: the output of the gate that stands for the detector's input on fb, and div2's complement output halfb, which nothing uses in this bench. With 1 fF on the first net alone the chain ran at 3 and 4 ps and stopped at 5 ps. A rerun of that deck with every node saved from 4.6 ns showed halfb going from -0.02 to 0.45 V in the one 5 ps step before the stop. With cwire on both nets the chain ran to its end at 5, 6 and 8 ps, and stopped at 10 ps.

## Fix

fb drives the loop bench's logic gate (`lugsail.decks.logic_input`, cwire on fb and on the gate's output), and halfb carries cwire, the wire of its port. The bench runs at 5 ps, which is 50 steps of the 4 GHz tap clock's cycle, and a chain that stops still goes again at 1 ps. div2 itself puts no wire on q and qb; the cell was left unchanged.

For the chain above, the feedback falls at 5 ps lie within 0.6 ps and div2's output rises within 0.4 ps of a 1 ps run with the same loads, against a 250 ps tap half period. Sixteen chains in one deck had been found to cost twice their time apart. Four chains of divide by 8 in one deck at 5 ps took 36.1 s against 33.2 s for the four decks one after another, so the chains stay one to a deck.
