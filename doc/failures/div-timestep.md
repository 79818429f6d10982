# div2 sweep aborted at low clock rates

## What failed

To save steps at low clock rates, the div2 sweep first set the largest time step to 1/500 of the clock period. At 0.5 GHz and below ngspice stopped with "timestep too small" at the gate of the tap buffer stand-in within about 50 ps of a clock edge. The same stop came with a largest step of 3, 5, 10 and 20 ps. It also came with 10 fF added at that gate.

## Cause

With steps above about 2 ps the solver cannot follow the fast edges of the ASAP7 devices once the divider switches. The source and inverter alone ran clean at 20 ps, so the failure needs the divider's switching.

## Fix

Every divider deck now uses a largest step of 1 ps, with a stop after 200000 steps. Each run checks that it reached its stop time. The lowest clock rate in the sweep is therefore 0.1 GHz, which takes about 120000 steps.
