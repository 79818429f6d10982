# div678 bench: chains stopped above a 2 ps step

## What failed

The div678 bench ran its 48 chains at a largest step of 2 ps because at 3 ps some chains stopped with a time step too small, and at ff many chains still stopped at 2 ps and ran again at 1 ps. A single chain at tt (start state 5, divide by 6) stopped at 3 ps at 0.50 ns, and ngspice named the tap buffer's input (tapin).

## Cause

Two nets of the chain had only the drains of their drivers on them: the output of the gate that stands for the detector's input on fb, and div2's complement output halfb, which nothing uses in this bench. With 1 fF on the first net alone the chain ran at 3 and 4 ps and stopped at 5 ps. A rerun of that deck with every node saved from 4.6 ns showed halfb going from -0.02 to 0.45 V in the one 5 ps step before the stop. With cwire on halfb as well the chain ran to its end at 5, 6 and 8 ps and stopped at 10 ps, and with cwire on both nets it ran at 5 ps.

## Fix

fb drives the loop bench's logic gate (`lugsail.decks.logic_input`, cwire on fb and on the gate's output), and halfb carries cwire, the wire of its port. The bench runs at 5 ps, which is 50 steps of the 4 GHz tap clock's cycle. div2 itself puts no wire on q and qb; the cell was left unchanged.

At ff the first bench run at 5 ps (commit 1084e1b) still had 10 of its 48 chains stop. The chain from state 9 at divide by 6, saved from 0.3 ns, showed fb falling from 0.66 to 0.27 V within the one 5 ps step before its stop at 0.50 ns, with the loads above on it. The fastest corner's feedback edge is too quick for that step, and more capacitance on fb than the detector's input gate and its wire would load the counter beyond what it drives on the chip. All ten decks ran to their end at 2 ps, so a chain that stops at 5 ps runs again at 2 ps, and at 1 ps only if that stops too.

In the trial with 1 fF and cwire, the feedback falls at 5 ps lay within 0.6 ps and div2's output rises within 0.4 ps of a 1 ps run of the same deck, against a 125 ps tap half period. Sixteen chains in one deck had been found to cost twice their time apart. Four chains of divide by 8 in one deck at 5 ps took 36.1 s against 33.2 s for the four decks one after another, so the chains stay one to a deck.
