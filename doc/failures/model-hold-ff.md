# Model bench: no operating point of the held node at ff

The hold leakage deck at ff stopped with "Transient op failed, timestep too small" after gmin and source stepping had failed, at both window ends. It ran with a shunt of 1e15 ohm on every node, which served at tt and ss.

Cause: the pump's stacked gates give ngspice no operating point at ff without a stronger shunt, as the other decks found (they all carry 1e11 ohm). At ff the deck converges with 1e11 ohm but not with 1e12.

Fix: the deck tries 1e15, 1e13 and 1e11 ohm in turn and keeps the first that converges, adds back the current that the held node's own shunt draws, and the bench prints the shunt it took (`hold_shunt_ohm`). The shunts on the other nodes still move the result, by about 0.2 pA at tt with 1e12 ohm against 1e15, so a droop measured with 1e11 ohm carries an error of that order.
