# Output buffer trim step at the major carry

## What failed

The first output buffer, with binary caps of 0.3 fF per unit on n2, moved the duty the wrong way between codes 15 and 16 (48.04 % to 48.54 % at tt and 4 GHz, with a mean step of -0.33 %).

## Cause

Every switched cap node carries its own 0.15 fF wire load and switch junction. Bits 0 to 3 together carry four of these, bit 4 only one, so the lower bits outweighed the MSB.

## Fix

Each cap is its binary weight less the wire estimate. With the final sizes (0.35 and 0.7 fF per unit, less 0.1 fF) the step from code 15 to 16 keeps its sign at tt and ss. At ff and 3 GHz it is almost zero, because cscale shrinks the caps and not the wire load.
