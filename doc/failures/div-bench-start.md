# div678 bench would not start

## Cause

The first div678 bench set each start state with .ic on the flip-flop outputs and asked for an operating point. With the clock of div678 low, every qbar node has both of its devices off, and the operating point failed with a singular matrix in every gmin and source step. With the chain started from initial conditions instead, runs stopped with a time step too small at three nodes in turn: the enable line of div2 behind 1 kOhm and 1 fF, the gate of the tap buffer behind the clock's 1 kOhm with no other capacitance, and at a 3 ps largest step the div2 outputs.

## Fix

The bench starts each chain from initial conditions (uic) on q and qbar of the four flip-flops, with precharge high as the low clock holds it. The div2 enable is a logic step with no series resistance, the tap buffer's gate carries 5 fF, and the largest step is 2 ps. At ff a chain still stopped at 2 ps, with gear as with trap, so a chain that stops with a time step too small runs once more at 1 ps, and a second stop fails the bench. Sixteen chains in one deck took 56 ms a step against about 2 ms for one chain alone, so each start state runs in its own deck.
