# Operating point at ff and -40 C

## What failed

At ff the div2 enable deck and the chain deck stopped at the operating point with every node voltage at NaN, although en and rstb were low. The div2 sweep at ff, with the same circuit on separate supply sources, converged. Operating-point runs with the clock at either level and every nsel setting failed in the same way for div2 alone and for div678 alone, with ngspice naming a pull-up stack node (latch_up) as the trouble.

## Cause

The failure is not in the dividers. Seven NOR2 gates of four hand-written devices each, with both inputs of some gates high, fail in the same way at ff and -40 C, and pass at tt and ss. A single such gate converges. The middle node of an off pull-up stack has almost no conductance at that corner, and gmin from 1e-15 to 1e-9, more iterations, more gmin steps and more source steps did not help. A shunt of 1e12 ohm was not enough for the chain deck.

## Fix

Every divider deck sets `.option rshunt=1e11`, which puts 1e11 ohm from every node to ground, so 7 pA at most. With it every operating-point case above converges at ff. The leak moves a dynamic node by about 0.1 mV over the 5 ns half period of the slowest clock in the sweep, so the results do not change. The same option, or another way to start the operating point, will be needed in any ff deck that contains CMOS stacks, the closed loop included.
