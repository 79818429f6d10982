# Bias operating point at tt with the wider window

## What failed

With the divider of the 0.22 to 0.48 V window (17.6k, 10.4k, 10.4k, 17.2k), the bias bench stopped at tt in its operating point: gmin stepping, source stepping and the transient operating point all failed, with ngspice naming node `xbias.en_b` (doc/runs/bias-window.txt). ss and ff ran and met bias_start.

## Cause

A numerical failure of the solver, not of the circuit. The same cell with the same load converged at tt in the model bench, the deck converged with its 1 fF start capacitor removed (which an operating point ignores), and it converged with the top resistor 10 ohm larger or smaller. The solution is the same in every case (set at 0.3490 V, vmid at 0.3498 V).

## Fix

The bench's operating point sets `.nodeset v(xbias.en_b)=0`. en is tied high there, so en_b is low in the only solution, and the hint changes no result. bias_start is met at tt, ss and ff with it (3.232, 8.394 and 1.208 ns, the figures of the CI run of c9df6bd).
