# Duty staircase stopped on the enable line

## What failed

The first run of the duty bench at tt stopped in the staircase of seed 6, 15.27 ns into the run, with a time step too small and ngspice naming the ring's enable line (`en`). Seeds 1 to 5 had finished. Decision rounds had also stopped twice before (seed 1), on the selected average while the comparator latch regenerated.

## Cause

The ring bench's stimulus drives `en` and the four band lines through 1 kOhm onto 1 fF, a node of 1 ps. The ring bench runs at a largest step of 1 ps, the duty staircase at 3 ps, and trapezoidal integration of a 1 ps node at 3 ps steps rings. The stop came where the widest trim bit of all eight buffers switched at once, which disturbs the supply and the ring. The decision runs, at 5 ps steps, stop for the same kind of reason at the comparator's fastest moment.

## Fix

The duty bench gives the enable and band lines 10 fF (a 10 ps node, still far faster than anything it drives), and runs a staircase or a decision round again at 2 ps when it stops with a step too small. Duties at 3 ps and at 2 ps agreed within 0.01 % at tt in a four-code trial.
