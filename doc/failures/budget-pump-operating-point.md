# Pump noise deck with a single current steered to out

## What failed

The first pump noise deck held out at the control voltage and solved an operating point with only the UP current steered to out, to read the pump current before its .noise run. It reported 421 uA where the design gives 50 uA, while the DN current alone read 51 uA (scratch deck at tt, schematic). The same deck then stopped with "no such plot named noise1" because two operating points had taken the plot names ahead of the noise run.

## Cause

In a DC operating point the dummy node has no path but its 4 pF capacitor. With one current steered to out, the other branch drains or fills the dummy node, the replica amplifier runs to its rail, and the source mirror is driven far above its design current. With both currents steered to out the dummy node is left to leakage, so the amplifier's output, and with it the source current, is not defined either. Neither state exists for longer than a pulse in the loop.

## Fix

The deck reads the pump's noise in the idle state, where both currents flow into the dummy branch and the replica amplifier holds the dummy node at out. The net current noise of the two branches is the current into the dummy node's capacitance, 2 pi f C times the dummy node's noise voltage, with C read from the node's impedance at 10 GHz (4.0 pF). In lock the same net current reaches out during the reset overlap. The deck checks that the dummy node sits within 20 mV of out and that the DN current alone is within half of its nominal value, and the noise analysis runs first, so that its plot is noise1.
