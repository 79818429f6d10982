# Divider operating point with the dividers running

## What failed

The first div2 sweep held en and rstb high from time zero. The transient operating point failed at every clock rate, after dynamic gmin stepping, true gmin stepping and source stepping had all failed.

## Cause

Both dividers are true single-phase clock circuits. With the clock held at either level and the dividers enabled, each flip-flop has a node with both of its devices off (qbar while the clock is low, the latch node while it is high). The feedback around the flip-flop then leaves that node without a DC value.

## Fix

The blocks were left as they are. A static keeper on every dynamic node would cost devices and speed for a state that the loop never needs. Every divider deck holds en and rstb low at time zero and releases them after the operating point. In that state the latch node is set and qbar is held high in every flip-flop. A deck that starts with the dividers running needs the same release, or initial conditions on the flip-flop nodes.
