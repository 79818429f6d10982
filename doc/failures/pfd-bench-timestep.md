# Detector bench stopped at the reference input

## What failed

The detector bench at tt, run with trapezoidal integration over its 25 reference cycles, stopped at 73.08 ns with "timestep too small" at node ref (`signoff sim signoff/lugsail.toml pfd --corner tt`, commit b6df3b3, schematic). That is 80 ps after the reference edge of the cycle with an 80 ps DN pulse, while the detector resets. A shorter sequence of 20 cycles had run to its end with the same integration and step.

## Cause

The reference input is a 1 kohm source into 10 fF and the detector's input inverter. When the reset path switches, the input inverter's gate capacitance couples a kick onto that node. The stop is most likely trapezoidal ringing on the kick, which Gear's method damps, because the run with Gear's method passed the same point. It was not traced further. The pump bench's enable case met the same stop at ff at the same node.

## Fix

The bench integrates with Gear's method, as the pump bench's enable case does. The largest step stays at 2 ps. The rerun at tt reached its end, and its figures moved by under 0.2 ps from those of the earlier 20-cycle run (reset delay 43.81 to 43.94 ps, skew 0.258 to 0.248 ps).
