# Output buffer operating point

## What failed

The duty deck with 32 buffers stopped at the operating point (gmin and source stepping failed, NaN on the trim nodes). A single buffer needed the same fallbacks for every code with a high trim bit.

## Cause

A switched cap whose switch is off has no dc path. Its node is set only by the leakage of the off device, which the solver could not resolve.

## Fix

A 100 MOhm bleeder from each switched cap node to n2 gives the node a dc value. Its time constant with the largest cap is over a microsecond, so the trim is unchanged, and the operating point converges without fallbacks.
